* PGA gain and flatness
.include ../circuits/rx_pga.spice
.include harness.spice

vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}
vdd vdd 0 dc {vdd}
vsrc src vmid dc 0 ac 1
.csparam step_db={10*code}

.control
save v(src) v(vmid) v(outp) v(outn) v(xdut.xcore.sum)

* gain at the band edges
ac lin 1 138e3 138e3
ac lin 1 1.104e6 1.104e6

* figures
let gain_db = db((ac1.v(outp)-ac1.v(outn))/(ac1.v(src)-ac1.v(vmid)))
let gain_high_db = db((ac2.v(outp)-ac2.v(outn))/(ac2.v(src)-ac2.v(vmid)))
let gain_err_db = abs(gain_db-step_db)
let flat_err_db = abs(gain_high_db-gain_db)

* The summing node is a virtual ground, so the ladder ratio alone sets this figure.
let ratio_err_db = db((ac1.v(outp)-ac1.v(xdut.xcore.sum))/(ac1.v(src)-ac1.v(xdut.xcore.sum))) + db(2) - step_db
print gain_db
print gain_high_db
print gain_err_db
print flat_err_db
print ratio_err_db
.endc
.end
