* Wake-up from EN with the supply up
.include ../circuits/pga_core.spice
.include ../circuits/pga_inverter.spice
.include ../circuits/pga_vmid.spice
.include ../circuits/pga_bias.spice
.include ../circuits/pga_decoder.spice
.include metered.spice

.param code=0 cpin=10p
.param ton1=5u toff=60.3u ton2=70u tstop=110u

vdd vdd 0 dc {vdd}

* EN rises, falls in the middle of the tone and rises again, 1 ns edges
ven end 0 pwl(0 0 {ton1} 0 {ton1+1n} {vlogic} {toff} {vlogic} {toff+1n} 0 {ton2} 0 {ton2+1n} {vlogic})

* code 11 until 2 ns after EN's first rise, then the code under test
vg1 g1d 0 pwl(0 {vlogic} {ton1+2n} {vlogic} {ton1+3n} {vlogic*floor(code/2)})
vg2 g2d 0 pwl(0 {vlogic} {ton1+2n} {vlogic} {ton1+3n} {vlogic*(code-2*floor(code/2))})

* 138 kHz tone for 1 Vpp differential output on the code
bsrc src vmid v={0.5/pwr(10, code/2)}*sin(2*3.14159265358979*138e3*time)

.csparam stop_time={tstop}
.csparam logic_level={vlogic}
.control
save v(en) i(vbias) v(vmid) v(outp) v(outn) v(src)
tran 5n $&stop_time 0 5n
linearize v(en) i(vbias) v(vmid) v(outp) v(outn) v(src)
let ibias = i(vbias)
let vdiff = v(outp) - v(outn)
let vsource = v(src) - v(vmid)
let enable = v(en) / logic_level
wrdata wake.txt enable ibias v(vmid) vdiff vsource
.endc
.end
