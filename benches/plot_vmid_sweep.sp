* VMID output impedance and noise against frequency
.include ../circuits/rx_pga.spice
.include harness.spice
.param code=0 cpin=10p

vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}
vdd vdd 0 dc {vdd}
vsrc src vmid dc 0

* the pin's capacitance beyond the harness's 10 pF, as a board's decoupling
cvmid_more vmid 0 {max(cpin-10p, 1f)}

* test current into the pin, beside the harness's 10 pF
iprobe 0 vmid dc 0 ac 1

.control

* check the bias has started
op
let vsg_core = op1.v(vdd)-op1.v(xdut.ibias_core)
echo "vsg_core = $&vsg_core"

* Impedance of the pin, its capacitance included. Nothing is saved by name, because .noise then writes
* no data.
ac dec 20 10 100Meg
let impedance = mag(v(vmid))

* The probe is the input that .noise asks for. Only the output density at VMID is used.
noise v(vmid) iprobe dec 20 10 100Meg
setplot noise1
let density = onoise_spectrum
noise v(vmid) iprobe lin 1 500k 500k
setplot noise3
let vmid_noise_nv = onoise_spectrum*1e9

* curves and figure only from a running bias
let vsg_check = op1.vsg_core
if vsg_check > 0.5
  wrdata plot_vmid_impedance.txt ac1.impedance
  wrdata plot_vmid_noise.txt noise1.density
  echo "vmid_noise_500k_nv = $&vmid_noise_nv"
else
  echo "bias not started: core reference VSG $&vsg_check V"
end
.endc
.end
