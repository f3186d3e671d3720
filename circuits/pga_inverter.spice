* PGA unity inverter
.include pga_opamp.spice

.subckt pga_inverter IN FB OUT VMID IBIAS PD VDD VSS

* The op-amp's replica REP holds idle compensation units in the gain stage. Here every unit stays
* on, so REP only carries its 20 uA, taken out of the second stage's.
xamp VMID SUM OUT COMP rep IBIAS PD VDD VSS pga_opamp

* three more compensation units, fixed
* The inverter keeps the whole 3.3 pF on every step, because a faster inverter would raise the
* 0 dB step's supply-rejection residue. The core's closed unit switches couple VDD ripple from
* their gates into its COMP. Each unit here reaches COMP through an NMOS held on by VDD and 1.5
* times as wide, so the ripple that the inverter injects cancels the core's in OUTP minus OUTN on
* the 0 dB step (noise gains 1.5 and 2). Without them the supply rejection at 1.104 MHz on that
* step falls from 52.0 to 46.6 dB at tt.
xcc2 q2 OUT cap_cmim w=23.475u l=23.475u $ same unit as the op-amp's own
xcc3 q3 OUT cap_cmim w=23.475u l=23.475u $ same unit
xcc4 q4 OUT cap_cmim w=23.475u l=23.475u $ same unit
xk2 COMP VDD q2 VSS sg13_hv_nmos w=30u l=0.45u ng=2 $ 1.5 times the core's unit switch, for the ripple it injects
xk3 COMP VDD q3 VSS sg13_hv_nmos w=30u l=0.45u ng=2 $ same switch
xk4 COMP VDD q4 VSS sg13_hv_nmos w=30u l=0.45u ng=2 $ same switch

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
.ends pga_inverter
