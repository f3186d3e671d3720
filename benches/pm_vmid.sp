* VMID buffer loop, 0 dB step
.include ../circuits/pga_core.spice
.include ../circuits/pga_inverter.spice
.include ../circuits/pga_vmid.spice
.include ../circuits/pga_bias.spice
.include ../circuits/pga_decoder.spice

.param code=0 vinj=0 iinj=0 cpin=10p

* supply and bias
vdd vdd 0 {vdd}
xbias ibias_core ibias_inverter ibias_vmid pd pdb vdd 0 pga_bias

* buffer with its feedback input opened by the probe, its supply through a meter
xvmid vmid fb ibias_vmid pd pdb vdd_vmid 0 pga_vmid
vmeter vdd vdd_vmid dc 0
vprobe fb vmid dc 0 ac {vinj}
iprobe 0 vmid dc 0 ac {iinj}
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
save v(fb) v(vmid) i(vprobe) v(vdd) v(ibias_vmid) i(vmeter)

* check the closed-loop operating point
op
let vsg_vmid = op1.v(vdd) - op1.v(ibias_vmid)
let vmid_op = op1.v(vmid)
echo "vsg_vmid = $&vsg_vmid"
echo "vmid_v = $&vmid_op"

* whole block current, its reference branch and divider included
let vmid_idd_ua = op1.i(vmeter)*1e6

* voltage injection
* The sweep starts at 1 Hz because with 1 nF or more on the pin the loop crosses over low.
alterparam vinj=1
reset
ac dec 20 1 3g

* current injection
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 1 3g

* closed-loop output impedance from the same run
meas ac zout_10k_ohm find vm(vmid) at=10k
meas ac zout_200k_ohm find vm(vmid) at=200k
meas ac zout_1m_ohm find vm(vmid) at=1meg

* return ratio from both injections
let tv = -ac1.v(vmid)/ac1.v(fb)
let ip = -ac2.i(vprobe)
let ti = (1-ip)/ip
let t = (tv*ti-1)/(2+tv+ti)

* a dead bias leaves no loop to judge, so no file is written then
let vsg_check = op1.vsg_vmid
if vsg_check gt 0.5
  wrdata loop.txt t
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
