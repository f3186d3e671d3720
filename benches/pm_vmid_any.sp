* VMID buffer loop over pin capacitances from 10 pF to 100 nF, 0 dB step
.include ../circuits/pga_core.spice
.include ../circuits/pga_inverter.spice
.include ../circuits/pga_vmid.spice
.include ../circuits/pga_bias.spice
.include ../circuits/pga_decoder.spice

.param code=0 vinj=0 iinj=0 vinj_fb=0 iinj_fb=0 cpin=10p

* supply and bias
vdd vdd 0 {vdd}
xbias ibias_core ibias_inverter ibias_vmid pd pdb vdd 0 pga_bias

* buffer opened by a probe at DRIVE, where the fast and slow feedback both pass, and by a
* second one at its DC sense FB; its supply through a meter
xvmid vmid fb drive split ibias_vmid pd pdb vdd_vmid 0 pga_vmid
vmeter vdd vdd_vmid dc 0
vprobe split drive dc 0 ac {vinj}
iprobe 0 drive dc 0 ac {iinj}
vprobe_fb fb vmid dc 0 ac {vinj_fb}
iprobe_fb 0 vmid dc 0 ac {iinj_fb}
cvmid vmid 0 {cpin}

* gain code
vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}
rg1 g1d g1 1k
rg2 g2d g2 1k
ven end 0 dc {vlogic}
ren end en 1k
xdecoder g1 g2 en s1 s2 s3 s4 cc2 cc3 cc4 cb2 cb3 cb4 pd pdb vdd 0 pga_decoder
xcw_s1 s1 0 cparasitic c=10f
xcw_s2 s2 0 cparasitic c=10f
xcw_s3 s3 0 cparasitic c=10f
xcw_s4 s4 0 cparasitic c=10f
xcw_cc2 cc2 0 cparasitic c=10f
xcw_cc3 cc3 0 cparasitic c=10f
xcw_cc4 cc4 0 cparasitic c=10f
xcw_cb2 cb2 0 cparasitic c=10f
xcw_cb3 cb3 0 cparasitic c=10f
xcw_cb4 cb4 0 cparasitic c=10f

* source held quiet, it returns to VMID through 100 ohm
vsrc src vmid dc 0 ac 0
rsrc src in 100

* gain stage and inverter, both closed
xcore in outp outp vmid s1 s2 s3 s4 cc2 cc3 cc4 cb2 cb3 cb4 ibias_core pd vdd 0 pga_core
xinverter outp outn outn vmid ibias_inverter pd vdd 0 pga_inverter

* output loads
vmidb midb 0 {vdd/2}
clp outp 0 2p
rlp outp midb 10k
cln outn 0 2p
rln outn midb 10k

.control
save v(fb) v(vmid) v(drive) v(split) i(vprobe) i(vprobe_fb) v(vdd) v(ibias_vmid)

* check the closed-loop operating point
op
let vsg_vmid = op1.v(vdd) - op1.v(ibias_vmid)
echo "vsg_vmid = $&vsg_vmid"

* both breaks at each capacitance in 1-2-5 steps, the worst margins falling between decades
* Every sweep starts at 10 mHz, where the slow loop still has its DC gain.
foreach cap 10p 20p 50p 100p 200p 500p 1n 2n 5n 10n 20n 50n 100n
  alterparam cpin=$cap
  alterparam vinj=1
  reset
  ac dec 20 0.01 3g
  set voltage_run = $curplot
  alterparam vinj=0
  alterparam iinj=1
  reset
  ac dec 20 0.01 3g
  set current_run = $curplot
  alterparam iinj=0
  alterparam vinj_fb=1
  reset
  ac dec 20 0.01 3g
  set voltage_run_fb = $curplot
  alterparam vinj_fb=0
  alterparam iinj_fb=1
  reset
  ac dec 20 0.01 3g
  alterparam iinj_fb=0

  * return ratios at DRIVE and at FB
  let tv = -{$voltage_run}.v(drive)/{$voltage_run}.v(split)
  let ip = -{$current_run}.i(vprobe)
  let ti = (1-ip)/ip
  let t = (tv*ti-1)/(2+tv+ti)
  let tv_fb = -{$voltage_run_fb}.v(vmid)/{$voltage_run_fb}.v(fb)
  let ip_fb = -i(vprobe_fb)
  let ti_fb = (1-ip_fb)/ip_fb
  let t_fb = (tv_fb*ti_fb-1)/(2+tv_fb+ti_fb)

  * a dead bias leaves no loop to judge, so no file is written then
  let vsg_check = op1.vsg_vmid
  if vsg_check gt 0.5
    wrdata loop_{$cap}.txt t
    wrdata loop_fb_{$cap}.txt t_fb
  end
  destroy $voltage_run $current_run $voltage_run_fb
end

let vsg_check = op1.vsg_vmid
if vsg_check le 0.5
  echo "bias not started: buffer reference VSG $&vsg_check V"
end
.endc
.end
