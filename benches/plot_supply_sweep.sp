* Supply rejection against frequency, one code
.include ../circuits/rx_pga.spice

* The harness's lines, with the PGA's VSS on a node of its own so that the ground return can
* carry ripple. Loads, the VMID capacitor and the G drivers stay on the bench ground.
xdut vdd vss in vmid outp outn g1 g2 en rx_pga
rsrc src in 100
cvmid vmid 0 10p
vmidb midb 0 {vdd/2}
cloadp outp 0 2p
rloadp outp midb 10k
cloadn outn 0 2p
rloadn outn midb 10k
rg1 g1d g1 1k
rg2 g2d g2 1k
ven end 0 dc {vlogic}
ren end en 1k

vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}

* ripple on one supply pin a run, the source riding on VMID
vdd vdd 0 dc {vdd} ac 1
vss vss 0 dc 0 ac 0
vsrc src vmid dc 0 ac 0

.control
save v(vdd) v(vss) v(src) v(vmid) v(outp) v(outn) xdut.ibias_core

* check the bias has started
op
let vsg_core = op1.v(vdd)-op1.v(xdut.ibias_core)
echo "vsg_core = $&vsg_core"

* Sweep by octaves from 138 kHz / 16, so that 138 kHz and 1.104 MHz are points of the sweep.
ac oct 8 8.625e3 17.664e6
alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac oct 8 8.625e3 17.664e6
alter @vss[acmag] = 0
alter @vsrc[acmag] = 1
ac oct 8 8.625e3 17.664e6

* rejection referred to the input, and VMID over each supply
let gain = db((ac3.v(outp)-ac3.v(outn))/(ac3.v(src)-ac3.v(vmid)))
let psrr_vdd = gain-db((ac1.v(outp)-ac1.v(outn))/ac1.v(vdd))
let psrr_vss = gain-db((ac2.v(outp)-ac2.v(outn))/ac2.v(vss))
let vmid_vdd = db(ac1.v(vmid)/ac1.v(vdd))
let vmid_vss = db(ac2.v(vmid)/ac2.v(vss))

* curves only from a running bias
let vsg_check = op1.vsg_core
if vsg_check > 0.5
  wrdata plot_supply_sweep.txt psrr_vdd psrr_vss vmid_vdd vmid_vss
else
  echo "bias not started: core reference VSG $&vsg_check V"
end
.endc
.end
