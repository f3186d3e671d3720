* Undriven logic pins: G1 and G2 (undriven=0) or EN (undriven=1)
.include ../circuits/pga_core.spice
.include ../circuits/pga_inverter.spice
.include ../circuits/pga_vmid.spice
.include ../circuits/pga_bias.spice
.include ../circuits/pga_decoder.spice
.include metered.spice

.param undriven=0 cpin=10p
.param trelease=2u tstop=60u

vdd vdd 0 dc {vdd}

* every driver holds its pin at vlogic, and the undriven ones let go at trelease
* The bench switches stand for a driver that is switched off, 1 Tohm open like rshunt.
vlogic_rail rail 0 dc {vlogic}
vhold_g hold_g 0 pwl(0 1 {trelease} 1 {trelease+1n} {undriven})
vhold_en hold_en 0 pwl(0 1 {trelease} 1 {trelease+1n} {1-undriven})
sg1 rail g1d hold_g 0 pin_switch
sg2 rail g2d hold_g 0 pin_switch
sen rail end hold_en 0 pin_switch
.model pin_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* 100 nA of leakage from vlogic into every pin, fading in the last 50 mV below vlogic
bleak_g1 rail g1 i=100n*tanh((v(rail)-v(g1))/50m)
bleak_g2 rail g2 i=100n*tanh((v(rail)-v(g2))/50m)
bleak_en rail en i=100n*tanh((v(rail)-v(en))/50m)

* 138 kHz tone for 1 Vpp differential output at 0 dB
bsrc src vmid v=0.5*sin(2*3.14159265358979*138e3*time)

.csparam stop_time={tstop}
.csparam which={undriven}
.control
save v(g1) v(g2) v(en) v(outp) v(outn) v(src) v(vmid) i(vvss) i(vbias)
tran 5n $&stop_time 0 5n

* pins and gain over the last four periods of the tone
let window = stop_time - 4/138e3
let vdiff = v(outp) - v(outn)
let vsource = v(src) - v(vmid)
meas tran g1_level find v(g1) at=$&window
meas tran g2_level find v(g2) at=$&window
meas tran en_level find v(en) at=$&window
meas tran out_pp pp vdiff from=$&window to=$&stop_time
meas tran source_pp pp vsource from=$&window to=$&stop_time
meas tran idd_end avg i(vvss) from=$&window to=$&stop_time
meas tran ibias_end avg i(vbias) from=$&window to=$&stop_time
if which = 0
  let pin_v = max(g1_level, g2_level)
  echo "pin_v = $&pin_v"
  if ibias_end > 2.5u
    let gain_err_db = abs(20*log10(out_pp/source_pp))
    echo "gain_err_db = $&gain_err_db"
  else
    echo "bias not running with EN driven high: $&ibias_end A"
  end
else
  echo "pin_v = $&en_level"
  let off_ua = idd_end * 1e6
  echo "off_ua = $&off_ua"
end
.endc
.end
