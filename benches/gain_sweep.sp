* PGA gain against frequency, one code
.include ../circuits/rx_pga.spice
.include harness.spice

vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}
vdd vdd 0 dc {vdd}
vsrc src vmid dc 0 ac 1

.control
save v(src) v(vmid) v(outp) v(outn)
ac dec 40 10k 200Meg

* curve for the datasheet plot
let gain = db((v(outp)-v(outn))/(v(src)-v(vmid)))
wrdata gain_sweep.txt gain

* figure
meas ac gain_138k_db find gain at=138e3
.endc
.end
