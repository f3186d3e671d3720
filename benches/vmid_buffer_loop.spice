* VMID buffer loop over pin capacitances from 10 pF to 100 nF, 0 dB step
.param code=0 cpin=10p

* supply and bias
vdd vdd 0 {vdd}
xbias ibias_core ibias_inverter ibias_vmid pd pdb vdd 0 pga_bias

* buffer opened by a probe at DRIVE, where the fast and slow feedback both pass; FB closed on
* the pin
xvmid vmid vmid drive split ibias_vmid pd pdb vdd 0 pga_vmid
vprobe split drive dc 0 ac 0
iprobe 0 drive dc 0 ac 0
cvmid vmid 0 {cpin}

* wire loads between the blocks, on the pin and on the buffer's output
xcw_vmid vmid 0 cparasitic c=20f
xcw_drive drive 0 cparasitic c=20f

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
save v(drive) v(split) i(vprobe) v(vdd) v(ibias_vmid)

* check the closed-loop operating point
op
let vsg_vmid = op1.v(vdd) - op1.v(ibias_vmid)
echo "vsg_vmid = $&vsg_vmid"

* Both injections at each capacitance in 1-2-5 steps, the worst margins falling between
* decades. Every AC analysis solves the operating point again, about 95 % of its time, so the
* capacitor and the injections change by alter, which needs no reset, and only the DRIVE break
* is swept. Every sweep starts at 10 mHz, where the slow loop still has its DC gain.
foreach cap 10p 20p 50p 100p 200p 500p 1n 2n 5n 10n 20n 50n 100n
  alter cvmid = $cap
  alter vprobe acmag = 1
  ac dec 20 0.01 3g
  set voltage_run = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 0.01 3g
  set current_run = $curplot
  alter iprobe acmag = 0

  * return ratio at DRIVE
  let tv = -{$voltage_run}.v(drive)/{$voltage_run}.v(split)
  let ip = -{$current_run}.i(vprobe)
  let ti = (1-ip)/ip
  let t = (tv*ti-1)/(2+tv+ti)

  * a dead bias leaves no loop to judge, so no file is written then
  let vsg_check = op1.vsg_vmid
  if vsg_check gt 0.5
    wrdata loop_{$cap}.txt t
  end
  destroy $voltage_run $current_run
end

let vsg_check = op1.vsg_vmid
if vsg_check le 0.5
  echo "bias not started: buffer reference VSG $&vsg_check V"
end
.endc
