* tt
.temp 27
.param vdd=3.3
.param vlogic=3.3
