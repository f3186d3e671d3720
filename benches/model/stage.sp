* Gain stage apart, one code
.include @HEADER@
.include @NETLIST@
.param code=@CODE@ amplitude=@AMPLITUDE@ tone=200k

* supply, bias and mid-supply reference
vdd vdd 0 {vdd}
xbias ibias_core ibias_inverter ibias_vmid pd pdb vdd 0 pga_bias
xvmid vmid vmid drive drive ibias_vmid pd pdb vdd 0 pga_vmid
cvmid vmid 0 10p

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

* The source resistor is noiseless, so .noise gives the stage's own input noise.
vsrc src vmid dc 0 ac 1 sin(0 {amplitude} {tone})
rsrc src in 100 noisy=0

* gain stage, loaded by its output load and the inverter
* The inverter stays as the load because an ideal 10 kohm into VMID in its place
* put 6 dB more second harmonic on the stage's output.
xcore in out out vmid s1 s2 s3 s4 cc2 cc3 cc4 cb2 cb3 cb4 ibias_core pd vdd 0 pga_core
xinverter out outn outn vmid ibias_inverter pd vdd 0 pga_inverter
vmidb midb 0 {vdd/2}
cload out 0 2p
rload out midb 10k
cloadn outn 0 2p
rloadn outn midb 10k

.nodeset v(vmid)={vdd/2} v(in)={vdd/2} v(out)={vdd/2}
.options maxord=2

.control
* input-referred noise against the source
* Run .noise ahead of the save list, which would leave it nothing to keep.
noise v(out,vmid) vsrc dec 10 1k 10meg
setplot noise1
wrdata stage_noise.txt inoise_spectrum

save i(vdd) v(src) v(in) v(vmid) v(out) i(vsrc) v(vdd) v(ibias_core) v(xcore.t4)

* operating point and bias check
op
let vsg_core = v(vdd) - v(ibias_core)
if vsg_core < 0.5
  echo "model stage: bias not started, core reference VSG $&vsg_core V"
  quit 1
end
let offset = v(out) - v(vmid)
let idd = -i(vdd)
echo "idd = $&idd"
echo "stage_offset = $&offset"

* gain and input current across the band
ac dec 10 10k 10meg
let vsrc_re = real(v(src) - v(vmid))
let vsrc_im = imag(v(src) - v(vmid))
let vout_re = real(v(out) - v(vmid))
let vout_im = imag(v(out) - v(vmid))
let iin_re = real(-i(vsrc))
let iin_im = imag(-i(vsrc))
let tap_re = real(v(xcore.t4) - v(vmid))
let tap_im = imag(v(xcore.t4) - v(vmid))
wrdata stage_ac.txt vsrc_re vsrc_im vout_re vout_im iin_re iin_im tap_re tap_im

* output swing and tap T4, driven well past both rails
dc vsrc -@SWEEP@ @SWEEP@ @SWEEPSTEP@
let pin = v(in) - v(vmid)
let iin = -i(vsrc)
let tap = v(xcore.t4) - v(vmid)
wrdata stage_dc.txt pin iin tap v(out) v(xcore.t4)

* distortion at 200 kHz, three whole periods after one of settling
tran 5n 20u 5u 5n
linearize v(out) v(vmid)
let vstage = v(out) - v(vmid)
wrdata stage_tran.txt vstage

* distortion at the band edge, five whole periods after three microseconds
alterparam tone=1.104meg
reset
tran 2n 7.5290u 3u 2n
linearize v(out) v(vmid)
let vstage = v(out) - v(vmid)
wrdata stage_tran_edge.txt vstage
.endc
.end
