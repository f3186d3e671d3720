* Settling after every code change, source quiet
.include ../circuits/rx_pga.spice
.include harness.spice

vdd vdd 0 dc {vdd}
vsrc src vmid dc 0

* codes 0 1 2 3 0 2 1 3 2 0 3 1 0, a change every 5 us from 10 us, 1 ns edges
* The order takes each of the 12 changes between the four codes exactly once.
vg1 g1d 0 pwl(0 0 15u 0 15.001u {vlogic} 25u {vlogic} 25.001u 0 30u 0 30.001u {vlogic}
+ 35u {vlogic} 35.001u 0 40u 0 40.001u {vlogic} 50u {vlogic} 50.001u 0 55u 0 55.001u {vlogic}
+ 60u {vlogic} 60.001u 0)
vg2 g2d 0 pwl(0 0 10u 0 10.001u {vlogic} 15u {vlogic} 15.001u 0 20u 0 20.001u {vlogic}
+ 25u {vlogic} 25.001u 0 35u 0 35.001u {vlogic} 45u {vlogic} 45.001u 0 55u 0 55.001u {vlogic}
+ 65u {vlogic} 65.001u 0)

.options maxord=2

.control
save v(outp) v(outn) xdut.ibias_core vdd
tran 2n 70u 0 5n
let vsg_core = v(vdd)-v(xdut.ibias_core)
meas tran vsg_end find vsg_core at=70u

* write the output on an even time grid
if vsg_end > 0.5
  linearize v(outp) v(outn)
  let vdiff = v(outp)-v(outn)
  wrdata code_settle.txt vdiff
else
  echo "bias not started: core reference VSG $&vsg_end V"
end
.endc
.end
