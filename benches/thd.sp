* THD at 200 kHz, 1 Vpp differential at the 20 dB step unless set
.include ../circuits/rx_pga.spice
.include harness.spice
.param code=2 output_vpp=1

vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}
vdd vdd 0 dc {vdd}

* source peak from the level and the step, 50 mV for 1 Vpp at 20 dB
vsrc src vmid dc 0 sin(0 {output_vpp/2/pwr(10, code/2)} 200k)

.options maxord=2
.tran 2n 30u 10u 2n

.control
save v(outp) v(outn) xdut.ibias_core vdd
run
let vsg_core = v(vdd)-v(xdut.ibias_core)
meas tran vsg_end find vsg_core at=30u

* four whole periods after two of settling, on an even time grid
if vsg_end > 0.5
  linearize v(outp) v(outn)
  let vdiff = v(outp)-v(outn)
  wrdata thd.txt vdiff
else
  echo "bias not started: core reference VSG $&vsg_end V"
end
.endc
.end
