* Input-referred noise density against frequency, one code
.include ../circuits/rx_pga.spice
.include harness.spice
.param code=3

vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}
vdd vdd 0 dc {vdd}
vsrc src vmid dc 0 ac 1

.control
op
let vsg_core = v(vdd)-v(xdut.ibias_core)
echo "vsg_core = $&vsg_core"

* sweep only once the bias has started
if vsg_core > 0.5
  noise v(outp,outn) vsrc dec 20 1k 10Meg
  setplot noise1
  wrdata plot_noise_sweep.txt inoise_spectrum
else
  echo "bias not started"
end
.endc
.end
