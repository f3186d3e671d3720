* Fitted model of rx_pga woken by EN, one code
.include @HEADER@
.include @NETLIST@
.include @MODELCARD@
.param code=@CODE@ amplitude=@AMPLITUDE@

* VSS on its own node, so that every current into the model is seen leaving it
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}
rg1 g1d g1 1k
rg2 g2d g2 1k
ven end 0 dc 0 pwl(0 0 @RISE@ 0 @EDGE@ {vlogic})
ren end en 1k
vsrc src vmid dc 0 sin(0 {amplitude} 138k)
rsrc src in 100
cvmid vmid 0 10p
ndut vdd vss in vmid outp outn g1 g2 en rx_pga_fitted

* receive filter input on each output
vmidb midb 0 {vdd/2}
cloadp outp 0 2p
rloadp outp midb 10k
cloadn outn 0 2p
rloadn outn midb 10k

.control
set num_threads=1
save i(vss) v(en) v(vmid) v(outp) v(outn)
tran 10n @STOP@ 0 10n

* off current over the last half of the time off
meas tran ioff avg i(vss) from=@HALF@ to=@RISE@
let off_ua = ioff * 1e6
echo "model_off_ua = $&off_ua"

let vdiff = v(outp) - v(outn)
wrdata wake_model.txt v(en) v(vmid) vdiff
.endc
.end
