* run at tt, 3.3 V, 27 C
.option seed=1 method=gear reltol=1e-4 rshunt=1e12
.temp 27
.param vdd=3.3
.param vlogic=3.3
.param code=3.0
.param frequency=34500.0
.include cells.spice
* THD against frequency at 1 Vpp differential output, one code
.param code=2
.param frequency=200k
.param amplitude={0.5/pow(10, code/2)}
.param vdd=3.3
.param vlogic=3.3
.param code=3.0
.param frequency=34500.0
.end
