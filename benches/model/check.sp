* Fitted model of rx_pga, one code
.include @MODELCARD@
.param vdd=@VDD@ vlogic=@VLOGIC@ code=@CODE@ amplitude=@AMPLITUDE@ tone=200k
.temp @TEMP@

vdd vdd 0 dc {vdd} ac 0
vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}
rg1 g1d g1 1k
rg2 g2d g2 1k
ven end 0 dc {vlogic}
ren end en 1k
vsrc src vmid dc 0 ac 1 sin(0 {amplitude} {tone})
rsrc src in 100
cvmid vmid 0 10p
ndut vdd 0 in vmid outp outn g1 g2 en rx_pga_fitted

* receive filter input on each output
vmidb midb 0 {vdd/2}
cloadp outp 0 2p
rloadp outp midb 10k
cloadn outn 0 2p
rloadn outn midb 10k

.control
* input-referred noise at 500 kHz, ahead of the save list
noise v(outp,outn) vsrc lin 1 500k 500k
setplot noise1
let noise_nv = inoise_spectrum*1e9
echo "model_noise_500k_nv = $&noise_nv"

save v(src) v(vmid) v(outp) v(outn) v(vdd)

* gain at the band edges
ac lin 1 138e3 138e3
ac lin 1 1.104e6 1.104e6
let gain_138k_db = db((ac1.v(outp)-ac1.v(outn))/(ac1.v(src)-ac1.v(vmid)))
let gain_1104k_db = db((ac2.v(outp)-ac2.v(outn))/(ac2.v(src)-ac2.v(vmid)))
echo "model_gain_138k_db = $&gain_138k_db"
echo "model_gain_1104k_db = $&gain_1104k_db"

* VDD ripple with the source at zero
alter @vdd[acmag] = 1
alter @vsrc[acmag] = 0
ac lin 1 138e3 138e3
ac lin 1 1.104e6 1.104e6
let supply_138k_db = db((ac3.v(outp)-ac3.v(outn))/ac3.v(vdd))
let supply_1104k_db = db((ac4.v(outp)-ac4.v(outn))/ac4.v(vdd))
echo "model_supply_138k_db = $&supply_138k_db"
echo "model_supply_1104k_db = $&supply_1104k_db"

* distortion at 200 kHz, three whole periods after one of settling
tran 5n 20u 5u 5n
linearize v(outp) v(outn)
let vdiff = v(outp) - v(outn)
wrdata model_tran.txt vdiff

* distortion at the band edge
alterparam tone=1.104meg
reset
tran 2n 7.5290u 3u 2n
linearize v(outp) v(outn)
let vdiff = v(outp) - v(outn)
wrdata model_tran_edge.txt vdiff

* distortion at 550 kHz, four whole periods after three microseconds
alterparam tone=550k
reset
tran 2n 10.2727u 3u 2n
linearize v(outp) v(outn)
let vdiff = v(outp) - v(outn)
wrdata model_tran_550k.txt vdiff
.endc
.end
