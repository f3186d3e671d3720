* Whole PGA, one code
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/rx_pga.spice
.include @ROOT@/benches/harness.spice
.param code=@CODE@

vg1 g1d 0 dc {vlogic*floor(code/2)}
vg2 g2d 0 dc {vlogic*(code-2*floor(code/2))}
vdd vdd 0 dc {vdd} ac 0
vsrc src vmid dc 0 ac 1

.control
save v(src) v(vmid) v(outp) v(outn) v(vdd) v(xdut.ibias_core)

* operating point and bias check
op
let vsg_core = op1.v(vdd) - op1.v(xdut.ibias_core)
if vsg_core < 0.5
  echo "model whole: bias not started, core reference VSG $&vsg_core V"
  quit 1
end

* gain at the band edges
ac lin 1 138e3 138e3
ac lin 1 1.104e6 1.104e6
let gain_138k_db = db((ac1.v(outp)-ac1.v(outn))/(ac1.v(src)-ac1.v(vmid)))
let gain_1104k_db = db((ac2.v(outp)-ac2.v(outn))/(ac2.v(src)-ac2.v(vmid)))
echo "pga_gain_138k_db = $&gain_138k_db"
echo "pga_gain_1104k_db = $&gain_1104k_db"

* VDD ripple with the source at zero
* The mid-supply of the output loads is a DC source, so the ripple reaches only rx_pga.
alter @vdd[acmag] = 1
alter @vsrc[acmag] = 0
ac lin 1 138e3 138e3
ac lin 1 1.104e6 1.104e6
let supply_138k_db = db((ac3.v(outp)-ac3.v(outn))/ac3.v(vdd))
let supply_1104k_db = db((ac4.v(outp)-ac4.v(outn))/ac4.v(vdd))
echo "pga_supply_138k_db = $&supply_138k_db"
echo "pga_supply_1104k_db = $&supply_1104k_db"
.endc
.end
