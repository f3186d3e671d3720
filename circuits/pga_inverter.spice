* PGA unity inverter
.include pga_opamp.spice

.subckt pga_inverter IN FB OUT VMID IBIAS PD VDD VSS

xamp VMID SUM OUT COMP IBIAS PD VDD VSS pga_opamp

* three more compensation units, fixed
* The inverter keeps the whole 3.3 pF on every step, because a faster inverter would raise the
* 0 dB step's supply-rejection residue.
xcc2 COMP OUT cap_cmim w=23.475u l=23.475u $ same unit as the op-amp's own
xcc3 COMP OUT cap_cmim w=23.475u l=23.475u $ same unit
xcc4 COMP OUT cap_cmim w=23.475u l=23.475u $ same unit

* input resistor, four 2.5 kohm units in series
xri1 IN ri1 VSS rppd w=2u l=19.1u $ 2.5 kohm unit, 38 um2, 0.017 dB gain sigma against Rf
xri2 ri1 ri2 VSS rppd w=2u l=19.1u $ same unit
xri3 ri2 ri3 VSS rppd w=2u l=19.1u $ same unit
xri4 ri3 SUM VSS rppd w=2u l=19.1u $ same unit

* feedback resistor, four 2.5 kohm units in series
xrf1 SUM rf1 VSS rppd w=2u l=19.1u $ same unit as Ri, so gain is set by count
xrf2 rf1 rf2 VSS rppd w=2u l=19.1u $ same unit
xrf3 rf2 rf3 VSS rppd w=2u l=19.1u $ same unit
xrf4 rf3 FB VSS rppd w=2u l=19.1u $ same unit

* estimated wire loads
xcw_sum SUM VSS cparasitic c=20f
xcw_out OUT VSS cparasitic c=20f
xcw_fb FB VSS cparasitic c=20f
.ends pga_inverter
