* PGA gain stage
.include pga_opamp.spice

.subckt pga_core IN FB OUT VMID S1 S2 S3 S4 CC2 CC3 CC4 CB2 CB3 CB4 IBIAS PD VDD VSS

xamp VMID SUM OUT COMP REP IBIAS PD VDD VSS pga_opamp

* switched compensation units
* Each unit's bottom plate is on OUT and its top plate reaches COMP through an NMOS switch, whose
* channel sits at the second stage's VGS, so no switch carries the output swing. A line high adds
* its unit: CC2 on the 0, 10 and 20 dB steps, CC3 on the 0 and 10 dB steps, CC4 on the 0 dB step.
* While a line is low an NMOS on its complement holds the free plate on the op-amp's replica REP,
* which sits at COMP's DC level, so an idle unit carries the same charge as the units on COMP and
* a code change moves no charge between them. The plate stays near 0.8 to 1 V, inside the rails,
* and an idle unit loads OUT as a capacitor to REP. In power-down the decoder reads code 00 and
* every unit is on.
xcc2 p2 OUT cap_cmim w=23.475u l=23.475u $ same unit as the op-amp's own
xcc3 p3 OUT cap_cmim w=23.475u l=23.475u $ same unit
xcc4 p4 OUT cap_cmim w=23.475u l=23.475u $ same unit
xk2 COMP CC2 p2 VSS sg13_hv_nmos w=20u l=0.45u ng=2 $ 108 ohm at ff_hot, 15 % of Rz in its unit's branch
xk3 COMP CC3 p3 VSS sg13_hv_nmos w=20u l=0.45u ng=2 $ same switch
xk4 COMP CC4 p4 VSS sg13_hv_nmos w=20u l=0.45u ng=2 $ same switch
xn2 p2 CB2 REP VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ a few kohm beside REP's 6 kohm, gate 2 V over the plate
xn3 p3 CB3 REP VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ same tie
xn4 p4 CB4 REP VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ same tie

* tapped ladder of one rppd unit
* Parallel groups set the fractional segments, so every step lands within 0.1 dB of its ratio.
* IN to T4, 1.25 units
xr1 IN a1 VSS rppd w=2u l=6.3u $ 850 ohm unit, 12.6 um2 for ratio matching
xr2 a1 T4 VSS rppd w=2u l=6.3u $ same unit
xr3 a1 T4 VSS rppd w=2u l=6.3u $ same unit
xr4 a1 T4 VSS rppd w=2u l=6.3u $ same unit
xr5 a1 T4 VSS rppd w=2u l=6.3u $ same unit

* T4 to T3, 2.5 units
xr6 T4 b1 VSS rppd w=2u l=6.3u $ same unit
xr7 b1 b2 VSS rppd w=2u l=6.3u $ same unit
xr8 b2 T3 VSS rppd w=2u l=6.3u $ same unit
xr9 b2 T3 VSS rppd w=2u l=6.3u $ same unit

* T3 to T2, 5 units
xr10 T3 c1 VSS rppd w=2u l=6.3u $ same unit
xr11 c1 c2 VSS rppd w=2u l=6.3u $ same unit
xr12 c2 c3 VSS rppd w=2u l=6.3u $ same unit
xr13 c3 c4 VSS rppd w=2u l=6.3u $ same unit
xr14 c4 T2 VSS rppd w=2u l=6.3u $ same unit

* T2 to T1, 6.5 units
xr15 T2 d1 VSS rppd w=2u l=6.3u $ same unit
xr16 d1 d2 VSS rppd w=2u l=6.3u $ same unit
xr17 d2 d3 VSS rppd w=2u l=6.3u $ same unit
xr18 d3 d4 VSS rppd w=2u l=6.3u $ same unit
xr19 d4 d5 VSS rppd w=2u l=6.3u $ same unit
xr20 d5 d6 VSS rppd w=2u l=6.3u $ same unit
xr21 d6 T1 VSS rppd w=2u l=6.3u $ same unit
xr22 d6 T1 VSS rppd w=2u l=6.3u $ same unit

* T1 to FB, 7.67 units
xr23 T1 e1 VSS rppd w=2u l=6.3u $ same unit
xr24 e1 e2 VSS rppd w=2u l=6.3u $ same unit
xr25 e2 e3 VSS rppd w=2u l=6.3u $ same unit
xr26 e3 e4 VSS rppd w=2u l=6.3u $ same unit
xr27 e4 e5 VSS rppd w=2u l=6.3u $ same unit
xr28 e5 e6 VSS rppd w=2u l=6.3u $ same unit
xr29 e6 e7 VSS rppd w=2u l=6.3u $ same unit
xr30 e7 e8 VSS rppd w=2u l=6.3u $ same unit
xr31 e7 e8 VSS rppd w=2u l=6.3u $ same unit
xr32 e7 e8 VSS rppd w=2u l=6.3u $ same unit
xr33 e8 FB VSS rppd w=2u l=6.3u $ same unit
xr34 e8 FB VSS rppd w=2u l=6.3u $ same unit
xr35 e8 FB VSS rppd w=2u l=6.3u $ same unit

* tap switches, drain on the summing node
xs1 SUM S1 T1 VSS sg13_hv_nmos w=12u l=0.45u ng=2 $ 340 ohm at ss_cold
xs2 SUM S2 T2 VSS sg13_hv_nmos w=12u l=0.45u ng=2 $ 340 ohm at ss_cold
xs3 SUM S3 T3 VSS sg13_hv_nmos w=12u l=0.45u ng=2 $ 340 ohm at ss_cold
xs4 SUM S4 T4 VSS sg13_hv_nmos w=12u l=0.45u ng=2 $ 340 ohm at ss_cold

.ends pga_core
