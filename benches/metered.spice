* rx_pga from its blocks, metered
* The wiring follows circuits/rx_pga.spice, with an ammeter in the core's bias line and one in VSS.
xbias ibias_sink ibias_inverter ibias_vmid pd pdb vdd vss pga_bias
vbias ibias_core ibias_sink dc 0
xcore in outp outp vmid s1 s2 s3 s4 cc2 cc3 cc4 cb2 cb3 cb4 ibias_core pd vdd vss pga_core
xinverter outp outn outn vmid ibias_inverter pd vdd vss pga_inverter
xvmid vmid vmid drive drive ibias_vmid pd pdb vdd vss pga_vmid
xdecoder g1 g2 en s1 s2 s3 s4 cc2 cc3 cc4 cb2 cb3 cb4 pd pdb vdd vss pga_decoder
vvss vss 0 dc 0

* estimated wire loads of the top level
xcw_s1 s1 vss cparasitic c=10f
xcw_s2 s2 vss cparasitic c=10f
xcw_s3 s3 vss cparasitic c=10f
xcw_s4 s4 vss cparasitic c=10f
xcw_cc2 cc2 vss cparasitic c=10f
xcw_cc3 cc3 vss cparasitic c=10f
xcw_cc4 cc4 vss cparasitic c=10f
xcw_cb2 cb2 vss cparasitic c=10f
xcw_cb3 cb3 vss cparasitic c=10f
xcw_cb4 cb4 vss cparasitic c=10f
xcw_pd pd vss cparasitic c=40f
xcw_pdb pdb vss cparasitic c=40f

* source return and VMID pin
rsrc src in 100
cvmid vmid 0 {cpin}

* receive filter input on each output
vmidb midb 0 {vdd/2}
cloadp outp 0 2p
rloadp outp midb 10k
cloadn outn 0 2p
rloadn outn midb 10k

* logic pins, their drivers through the pin resistance and a pad each
rg1 g1d g1 1k
rg2 g2d g2 1k
ren end en 1k
cpad_g1 g1 0 2p
cpad_g2 g2 0 2p
cpad_en en 0 2p
