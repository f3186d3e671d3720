* THD at 550 kHz, 1 Vpp differential, one step a run
.include ../circuits/rx_pga.spice
.include harness.spice
.param code=0 output_vpp=1 cpin=10p

vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}
vdd vdd 0 dc {vdd}

* more capacitance on VMID beside the harness's 10 pF
cvmid_more vmid 0 {max(cpin-10p, 1f)}

* source peak for the level on the step
vsrc src vmid dc 0 sin(0 {output_vpp/2/pwr(10, code/2)} 550k)

* five whole periods after 5 us of settling, second harmonic at the band edge
.options maxord=2
.tran 2n 14.0909u 5u 2n

.control
save v(outp) v(outn) xdut.ibias_core vdd
run
let vsg_core = v(vdd)-v(xdut.ibias_core)
meas tran vsg_end find vsg_core at=14u

* write the window on an even time grid
if vsg_end > 0.5
  linearize v(outp) v(outn)
  let vdiff = v(outp)-v(outn)
  wrdata thd.txt vdiff
else
  echo "bias not started: core reference VSG $&vsg_end V"
end
.endc
.end
