* Unity inverter loop, opened at the inverter's FB, with the gain stage closed
.param code=0 vinj=0 iinj=0

* supply, bias and mid-supply reference
vdd vdd 0 {vdd}
xbias ibias_core ibias_inverter ibias_vmid pd pdb vdd 0 pga_bias
xvmid vmid vmid drive drive ibias_vmid pd pdb vdd 0 pga_vmid
cvmid vmid 0 10p

* start Newton near the quiet point
* Without it the operating point at 3.0 V and -40 C fails to converge.
.nodeset v(vmid)={vdd/2} v(in)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2} v(fb)={vdd/2}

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

* source held quiet while the loop is probed
vsrc src vmid dc 0 ac 0
rsrc src in 100

* gain stage closed, it drives the inverter input
xcore in outp outp vmid s1 s2 s3 s4 cc2 cc3 cc4 cb2 cb3 cb4 ibias_core pd vdd 0 pga_core

* inverter with its feedback end opened by the probe
xinverter outp fb outn vmid ibias_inverter pd vdd 0 pga_inverter
vprobe fb outn dc 0 ac {vinj}
iprobe 0 outn dc 0 ac {iinj}

* routing to the inverter's output and feedback ends, estimated as in rx_pga
xcw_out outn 0 cparasitic c=20f
xcw_fb fb 0 cparasitic c=20f

* output loads
vmidb midb 0 {vdd/2}
clp outp 0 2p
rlp outp midb 10k
cln outn 0 2p
rln outn midb 10k

.control
save v(fb) v(outn) i(vprobe) v(vdd) v(ibias_inverter) v(vmid)

* check the closed-loop operating point
op
let vsg_inverter = op1.v(vdd) - op1.v(ibias_inverter)
let vmid_op = op1.v(vmid)
echo "inverter reference VSG $&vsg_inverter V, VMID $&vmid_op V"

* voltage injection
alterparam vinj=1
reset
ac dec 20 10 3g

* current injection
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 10 3g

* return ratio from both injections
let tv = -ac1.v(outn)/ac1.v(fb)
let ip = -ac2.i(vprobe)
let ti = (1-ip)/ip
let t = (tv*ti-1)/(2+tv+ti)

* a dead bias leaves no loop to judge, so no file is written then
let vsg_inverter = op1.v(vdd) - op1.v(ibias_inverter)
if vsg_inverter gt 0.5
  wrdata loop.txt t
else
  echo "bias not started: inverter reference VSG $&vsg_inverter V"
end
.endc
