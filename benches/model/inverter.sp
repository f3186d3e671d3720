* Unity inverter apart
.include @HEADER@
.include @NETLIST@

* supply, bias and mid-supply reference
vdd vdd 0 {vdd}
xbias ibias_core ibias_inverter ibias_vmid 0 vdd vdd 0 pga_bias
xvmid vmid vmid vmid_drive vmid_drive ibias_vmid 0 vdd vdd 0 pga_vmid
cvmid vmid 0 10p
vsink_core vdd ibias_core dc 0

* driven about VMID as the gain stage's low-impedance output drives it, 0.25 V peak
.param tone=200k
vin in vmid dc 0 ac 1 sin(0 0.25 {tone})
xinverter in out out vmid ibias_inverter 0 vdd 0 pga_inverter
vmidb midb 0 {vdd/2}
cload out 0 2p
rload out midb 10k

.nodeset v(vmid)={vdd/2} v(in)={vdd/2} v(out)={vdd/2}
.options maxord=2

.control
* output noise with the input held
* Run .noise ahead of the save list, which would leave it nothing to keep.
noise v(out,vmid) vin dec 10 1k 10meg
setplot noise1
wrdata inverter_noise.txt onoise_spectrum

save v(in) v(vmid) v(out) v(vdd) v(ibias_inverter)

* operating point and bias check
op
let vsg_inverter = v(vdd) - v(ibias_inverter)
if vsg_inverter < 0.5
  echo "model inverter: bias not started, reference VSG $&vsg_inverter V"
  quit 1
end
let offset = v(out) - v(vmid)
echo "inverter_offset = $&offset"

* gain across the band
ac dec 10 10k 10meg
let vin_re = real(v(in) - v(vmid))
let vin_im = imag(v(in) - v(vmid))
let vout_re = real(v(out) - v(vmid))
let vout_im = imag(v(out) - v(vmid))
wrdata inverter_ac.txt vin_re vin_im vout_re vout_im

* output swing, driven well past both rails
dc vin -@SWEEP@ @SWEEP@ @SWEEPSTEP@
let drive = v(in) - v(vmid)
wrdata inverter_dc.txt drive v(out)

* distortion at 200 kHz, three whole periods after one of settling
tran 5n 20u 5u 5n
linearize v(out) v(vmid)
let vinverter = v(out) - v(vmid)
wrdata inverter_tran.txt vinverter

* distortion at the band edge, five whole periods after three microseconds
alterparam tone=1.104meg
reset
tran 2n 7.5290u 3u 2n
linearize v(out) v(vmid)
let vinverter = v(out) - v(vmid)
wrdata inverter_tran_edge.txt vinverter

.endc
.end
