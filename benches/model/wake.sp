* Blocks off, then woken by EN
.include @HEADER@
.include @NETLIST@

* VSS on its own node, so that every current into the IP is seen leaving it
vdd vdd 0 {vdd}
vss vss 0 dc 0
xbias ibias_core ibias_inverter ibias_vmid pd pdb vdd vss pga_bias
xvmid vmid vmid drive drive ibias_vmid pd pdb vdd vss pga_vmid
cvmid vmid 0 10p

* G pins held high, EN low until rise
vg1 g1d 0 dc {vlogic}
vg2 g2d 0 dc {vlogic}
rg1 g1d g1 1k
rg2 g2d g2 1k
ven end 0 dc 0 pwl(0 0 @RISE@ 0 @EDGE@ {vlogic})
ren end en 1k
xdecoder g1 g2 en s1 s2 s3 s4 cc2 cc3 cc4 cb2 cb3 cb4 pd pdb vdd vss pga_decoder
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

* gain stage and inverter with their loads, the core's bias line metered
vsrc src vmid dc 0
rsrc src in 100
vbias_core ibias_meter ibias_core dc 0
xcore in out out vmid s1 s2 s3 s4 cc2 cc3 cc4 cb2 cb3 cb4 ibias_meter pd vdd vss pga_core
xinverter out outn outn vmid ibias_inverter pd vdd vss pga_inverter
vmidb midb 0 {vdd/2}
cload out 0 2p
rload out midb 10k
cloadn outn 0 2p
rloadn outn midb 10k

.control
set num_threads=1
save i(vss) i(ven) v(en) v(vmid) v(xvmid.tap) i(vbias_core)
tran 10n @STOP@ 0 20n

* off current over the last half of the time off
meas tran ioff avg i(vss) from=@HALF@ to=@RISE@
let off_ua = ioff * 1e6
echo "pga_off_ua = $&off_ua"

* EN's pull-down, once woken
meas tran ien find i(ven) at=@READ@
meas tran ven_pin find v(en) at=@READ@
let pulldown = -ien
echo "en_pulldown = $&pulldown"
echo "en_pin = $&ven_pin"

let bias = i(vbias_core)
wrdata wake.txt v(en) v(xvmid.tap) bias v(vmid)
.endc
.end
