* Fitted model of rx_pga at the 0 dB step, one level at 200 kHz
.include @MODELCARD@
.param vdd=@VDD@ vlogic=@VLOGIC@ code=0 amplitude=@AMPLITUDE@
.temp @TEMP@

vdd vdd 0 dc {vdd}
vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}
rg1 g1d g1 1k
rg2 g2d g2 1k
ven end 0 dc {vlogic}
ren end en 1k
vsrc src vmid dc 0 sin(0 {amplitude} 200k)
rsrc src in 100
cvmid vmid 0 @PINCAP@
ndut vdd 0 in vmid outp outn g1 g2 en rx_pga_fitted

* receive filter input on each output
vmidb midb 0 {vdd/2}
cloadp outp 0 2p
rloadp outp midb 10k
cloadn outn 0 2p
rloadn outn midb 10k
.options maxord=2

.control
save v(outp) v(outn)

* two whole periods after one of settling
tran 20n 15.05u 5u 20n
linearize v(outp) v(outn)
let vdiff = v(outp) - v(outn)
wrdata overload_tran.txt vdiff
.endc
.end
