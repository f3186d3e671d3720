* Whole PGA on a supply ramp from zero, an ammeter in the core's bias line
.param code=0

* supply ramps from zero, so the operating point at t = 0 is all zero
vdd vdd 0 pwl(0 0 10u {vdd})

* blocks of rx_pga, an ammeter in the core's bias line
xbias ibias_sink ibias_inverter ibias_vmid pd pdb vdd 0 pga_bias
vmeas ibias_core ibias_sink dc 0

* bias lines between the blocks, estimated as in rx_pga
xcw_ibias_core ibias_core 0 cparasitic c=20f
xcw_ibias_inverter ibias_inverter 0 cparasitic c=20f
xcw_ibias_vmid ibias_vmid 0 cparasitic c=20f
xcore in outp outp vmid s1 s2 s3 s4 cc2 cc3 cc4 cb2 cb3 cb4 ibias_core pd vdd 0 pga_core
xinverter outp outn outn vmid ibias_inverter pd vdd 0 pga_inverter
xvmid vmid vmid drive drive ibias_vmid pd pdb vdd 0 pga_vmid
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

* source and VMID pin
vsrc src vmid dc 0
rsrc src in 100
cvmid vmid 0 10p

* output loads
vmidb midb 0 {vdd/2}
clp outp 0 2p
rlp outp midb 10k
cln outn 0 2p
rln outn midb 10k

* gain code
vg1 g1d 0 dc {vlogic*floor(code/2)}
rg1 g1d g1 1k
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}
rg2 g2d g2 1k
ven end 0 dc {vlogic}
ren end en 1k

.control
save vdd i(vmeas)
tran 20n 80u 0 20n

* core bias current, positive while the bias sinks it
* At 1.5 us the supply is 0.5 V, so a bias that starts from zero still reads a few nA there.
let ibias = i(vmeas)
meas tran ibias_early find ibias at=1.5u
wrdata startup.txt v(vdd) ibias
.endc
