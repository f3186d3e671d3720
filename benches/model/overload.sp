* Whole PGA at the 0 dB step, one level at 200 kHz
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/rx_pga.spice
.include @ROOT@/benches/harness.spice
.param code=0 amplitude=@AMPLITUDE@

vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}
vdd vdd 0 dc {vdd}
vsrc src vmid dc 0 sin(0 {amplitude} 200k)
.options maxord=2

.control
save v(outp) v(outn) v(vdd) v(xdut.ibias_core)

* two whole periods after one of settling
tran 20n 15.05u 5u 20n
let vsg_core = v(vdd) - v(xdut.ibias_core)
meas tran vsg_end find vsg_core at=15u
if vsg_end < 0.5
  echo "model overload: bias not started, core reference VSG $&vsg_end V"
  quit 1
end
linearize v(outp) v(outn)
let vdiff = v(outp) - v(outn)
wrdata overload_tran.txt vdiff
.endc
.end
