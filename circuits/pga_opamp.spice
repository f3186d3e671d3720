* Two-stage Miller op-amp

.subckt pga_opamp INP INN OUT COMP REP IBIAS PD VDD VSS

* bias reference and current sources
xmref IBIAS IBIAS VDD VDD sg13_hv_pmos w=10u l=1u ng=1 $ unit 10 uA, gm/ID 7
xm5 tail IBIAS VDD VDD sg13_hv_pmos w=280u l=1u ng=28 $ 28 units, 280 uA tail
xm7 OUT IBIAS VDD VDD sg13_hv_pmos w=980u l=1u ng=98 $ 98 units, 0.98 mA second stage
xm7r REP IBIAS VDD VDD sg13_hv_pmos w=20u l=1u ng=2 $ the other 2 of M7's 100 units feed the replica

* input pair, bodies on the tail
xm1 n1 INN tail tail sg13_hv_pmos w=180u l=0.7u ng=12 $ gm/ID 9, 126 um2 for offset and flicker
xm2 x INP tail tail sg13_hv_pmos w=180u l=0.7u ng=12 $ gm/ID 9, 126 um2 for offset and flicker

* mirror load
* The long mirror carries the first-stage gain. Its density equals that of xm6, so the two
* gate voltages track and the systematic offset stays under 0.1 mV at every corner.
xm3 n1 n1 VSS VSS sg13_hv_nmos w=100u l=2u ng=10 $ gm/ID 8, 200 um2 for offset
xm4 x n1 VSS VSS sg13_hv_nmos w=100u l=2u ng=10 $ gm/ID 8, 200 um2 for offset

* second stage
xm6 OUT x VSS VSS sg13_hv_nmos w=360u l=1u ng=36 $ gm/ID 8, 8 mS at 1 mA, 6.4 mS at 0.6 mA

* replica of the second stage's input
* REP sits at xm6's VGS, the DC level of x and COMP, from 20 uA taken out of M7 and not added,
* so a compensation unit held on REP while it is off carries the charge of the units on COMP.
xm6r REP REP VSS VSS sg13_hv_nmos w=7.2u l=1u ng=2 $ xm6's density at 20 uA, 6 kohm

* power-down
* With IBIAS at VDD the mirror no longer holds x, which would float into xm6 and let the output
* loads pull current into VSS. The clamp keeps x at VSS, so OUT is left high impedance.
xm_off x PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ 1.7 fF on x beside 0.9 pF of xm6

* Miller compensation with nulling resistor
* The resistor is set well above 1/gm6, so its left-half-plane zero near 100 MHz
* restores the phase lost at the mirror and summing-node poles. COMP is the node between
* the resistor and the capacitor. The instance adds equal units there to make up its Cc,
* four units in all (3.3 pF, GBW 55 MHz) where the loop needs the whole of it.
xrz x COMP VSS rppd w=1u l=2.5u $ 720 ohm
xcc COMP OUT cap_cmim w=23.475u l=23.475u $ one unit, 0.83 pF; four make 3.32 pF, as one 47 um square does, within 0.02 %
.ends pga_opamp
