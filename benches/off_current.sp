* Current into VSS after EN falls during a full-scale tone
.include ../circuits/pga_core.spice
.include ../circuits/pga_inverter.spice
.include ../circuits/pga_vmid.spice
.include ../circuits/pga_bias.spice
.include ../circuits/pga_decoder.spice
.include metered.spice

.param cpin=10p
.param tfall=20.3u tstop=60u

vdd vdd 0 dc {vdd}

* EN falls in the middle of a tone, G1 and G2 stay high
ven end 0 pwl(0 {vlogic} {tfall} {vlogic} {tfall+1n} 0)
vg1 g1d 0 dc {vlogic}
vg2 g2d 0 dc {vlogic}

* 138 kHz tone for 2.4 Vpp differential output on the 30 dB step
bsrc src vmid v={1.2/pwr(10, 1.5)}*sin(2*3.14159265358979*138e3*time)

.csparam stop_time={tstop}
.csparam fall_time={tfall}
.control
save i(vvss) i(vbias)
tran 5n $&stop_time 0 5n

* check that the IP was running before EN fell
let running = fall_time - 2u
meas tran ibias_run find i(vbias) at=$&running
meas tran idd_run avg i(vvss) from=10u to=$&running
let idd_run_ma = idd_run * 1e3
echo "idd_run_ma = $&idd_run_ma"

* all current into VSS over the last four periods of the tone, which the source keeps driving
let window = stop_time - 4/138e3
meas tran idd_off avg i(vvss) from=$&window to=$&stop_time
let off_ua = idd_off * 1e6
if ibias_run > 2.5u
  echo "off_ua = $&off_ua"
else
  echo "bias not started before EN fell: $&ibias_run A"
end
.endc
.end
