* THD against frequency at 1 Vpp differential output, one code
.include ../circuits/rx_pga.spice
.include harness.spice
.param code=2
.param frequency=200k

* source scaled by the nominal step gain for 0.5 V peak differential output
.param amplitude={0.5/pow(10, code/2)}

* two periods of settling, then ten whole periods
* 1000 points per period give the same THD as 2500 within 0.01 dB at 1.104 MHz and 20 dB.
.param period={1/frequency}
.param points=1000
.param timestep={period/points}
.param settle={2*period}
.param finish={settle+10*period}

vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}
vdd vdd 0 dc {vdd}
vsrc src vmid dc 0 sin(0 {amplitude} {frequency})

.options maxord=2
.tran {timestep} {finish} {settle} {timestep}

.control
save v(outp) v(outn) xdut.ibias_core vdd
run
let vsg_core = v(vdd)-v(xdut.ibias_core)
let last = length(vsg_core)-1
let vsg_end = vsg_core[last]

* write the window on an even time grid
if vsg_end > 0.5
  linearize v(outp) v(outn)
  let vdiff = v(outp)-v(outn)
  let vdiff_peak = maximum(abs(vdiff))
  echo "vdiff_peak = $&vdiff_peak"
  wrdata plot_thd_sweep.txt vdiff
else
  echo "bias not started: core reference VSG $&vsg_end V"
end
.endc
.end
