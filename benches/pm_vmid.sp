* VMID buffer loop, 0 dB step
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
save v(fb) v(vmid) v(drive) v(split) i(vprobe) i(vprobe_fb) v(vdd) v(ibias_vmid) i(vmeter)

* check the closed-loop operating point
op
let vsg_vmid = op1.v(vdd) - op1.v(ibias_vmid)
let vmid_op = op1.v(vmid)
echo "vsg_vmid = $&vsg_vmid"
echo "vmid_v = $&vmid_op"

* whole block current, its reference branch and divider included
let vmid_idd_ua = op1.i(vmeter)*1e6

* voltage and current injection at DRIVE
* Every sweep starts at 10 mHz, because the buffer's DC gain over the slow string's 36 us puts
* the slow loop's first pole near 0.3 Hz, and the four share one frequency grid.
alterparam vinj=1
reset
ac dec 20 0.01 3g
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 0.01 3g

* the same at FB
alterparam iinj=0
alterparam vinj_fb=1
reset
ac dec 20 0.01 3g
alterparam vinj_fb=0
alterparam iinj_fb=1
reset
ac dec 20 0.01 3g

* closed-loop output impedance from the current injected into the pin
meas ac zout_1k_ohm find vm(vmid) at=1k
meas ac zout_10k_ohm find vm(vmid) at=10k
meas ac zout_100k_ohm find vm(vmid) at=100k
meas ac zout_200k_ohm find vm(vmid) at=200k
meas ac zout_1m_ohm find vm(vmid) at=1meg
meas ac zout_10m_ohm find vm(vmid) at=10meg

* return ratios from both injections at each break
let tv = -ac1.v(drive)/ac1.v(split)
let ip = -ac2.i(vprobe)
let ti = (1-ip)/ip
let t = (tv*ti-1)/(2+tv+ti)
let tv_fb = -ac3.v(vmid)/ac3.v(fb)
let ip_fb = -ac4.i(vprobe_fb)
let ti_fb = (1-ip_fb)/ip_fb
let t_fb = (tv_fb*ti_fb-1)/(2+tv_fb+ti_fb)

* a dead bias leaves no loop to judge, so no file is written then
let vsg_check = op1.vsg_vmid
if vsg_check gt 0.5
  wrdata loop.txt t
  wrdata loop_fb.txt t_fb
  let idd_check = op1.vmid_idd_ua
  if idd_check > 0
    echo "vmid_idd_ua = $&idd_check"
  else
    echo "supply meter reads no current into the block: $&idd_check uA"
  end
else
  echo "bias not started: buffer reference VSG $&vsg_check V"
end
.endc
.end
