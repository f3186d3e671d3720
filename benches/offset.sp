* Input-referred offset, 30 dB step
.include ../circuits/rx_pga.spice
.include harness.spice
.param code=3

vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}
* supply ramps from zero so the bias must start by itself
vdd vdd 0 pwl(0 0 10u {vdd})
vsrc src vmid dc 0

.control
save v(outp) v(outn) xdut.ibias_core vdd
tran 20n 30u
let vdiff = v(outp)-v(outn)
meas tran vout avg vdiff from=25u to=30u
let vsg = v(vdd)-v(xdut.ibias_core)
meas tran vsg_core avg vsg from=25u to=30u

* nominal 30 dB differential gain refers the output to the source
let vos_mv = vout/31.6228*1e3
if vsg_core > 0.5
  echo "vos_mv = $&vos_mv"
else
  echo "bias not started: core reference VSG $&vsg_core V"
end
.endc
.end
