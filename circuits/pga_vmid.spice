* PGA mid-supply reference
.subckt pga_vmid VMID FB DRIVE SPLIT IBIAS PD PDB VDD VSS

* divider, eight matched units a side
* A long string on a small capacitor sets the 36 kHz tap corner. The 600 kohm tap needs 7.3 pF,
* where 30 pF on a 100 kohm tap would take four times the cmim area.
xmp_string string PD VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ opens the string in power-down, 1 kohm on against 1.2 Mohm
xr_top1 string top1 VSS rppd w=0.5u l=288u $ 150 kohm unit, 1.4 uA through the string
xr_top2 top1 top2 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_top3 top2 top3 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_top4 top3 top4 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_top5 top4 top5 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_top6 top5 top6 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_top7 top6 top7 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_top8 top7 tap VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_bot1 tap bot1 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_bot2 bot1 bot2 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_bot3 bot2 bot3 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_bot4 bot3 bot4 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_bot5 bot4 bot5 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_bot6 bot5 bot6 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_bot7 bot6 bot7 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_bot8 bot7 VSS VSS rppd w=0.5u l=288u $ 150 kohm unit
xc_tap tap VSS cap_cmim w=70u l=70u $ 7.3 pF on the 600 kohm tap, 36 kHz corner

* tap precharge on wake-up
* For about 0.4 us after EN rises a divider of 16 kohm units holds the tap at half the supply,
* so the string's 4.4 us time constant (600 kohm on 7.3 pF) does not set the wake-up time. The delay's resistance
* is kept near 100 kohm, because with 300 kohm the operating point no longer converged.
xr_delay1 PDB delay1 VSS rppd w=0.5u l=100u $ 52 kohm
xr_delay2 delay1 late VSS rppd w=0.5u l=100u $ second unit, 104 kohm in all
xc_delay late VSS cap_cmim w=58u l=58u $ 5 pF, 0.52 us with 104 kohm
xmp_nor_a nor_mid PD VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ NOR of PD and the delayed PDB
xmp_nor_b precharge late nor_mid VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ series pair
xmn_nor_a precharge PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ parallel pair
xmn_nor_b precharge late VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ parallel pair
* Both switches are driven through inverters, so they open together on one sharp edge.
* Driven from the NOR's slow fall, the bottom switch opened last and pulled the tap 77 mV low.
xmn_inv precharge_b precharge VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ drives the top switch
xmp_inv precharge_b precharge VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ twice the NMOS width
xmn_buf precharge_on precharge_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ drives the bottom switch
xmp_buf precharge_on precharge_b VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ twice the NMOS width
xmp_pre_switch pre_top precharge_b VDD VDD sg13_hv_pmos w=10u l=0.45u ng=2 $ 150 ohm, 1 % of a unit
xr_pre_top pre_top tap VSS rppd w=0.5u l=31u $ 16 kohm, 100 uA during the pulse
xr_pre_bottom tap pre_bottom VSS rppd w=0.5u l=31u $ same as xr_pre_top
xmn_pre_switch pre_bottom precharge_on VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ 150 ohm, matches xmp_pre_switch

* bias reference and current sources
xmp_ref IBIAS IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1 $ 10 uA, like the amplifiers' reference
xmp_tail source IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1 $ 10 uA, 5 uA a side
xmp_feed gate_p IBIAS VDD VDD sg13_hv_pmos w=4u l=2u ng=1 $ 4 uA into the floating control
xmp_stack_n bias_n IBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ 2 uA
xmp_copy sink_ref IBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ 2 uA
xmp_cascode_copy cascode_bias IBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1 $ 2 uA
xmn_sink_ref sink_ref sink_ref VSS VSS sg13_hv_nmos w=2u l=2u ng=1 $ 2 uA, reference of the sinks
xmn_sink gate_n sink_ref VSS VSS sg13_hv_nmos w=4u l=2u ng=1 $ 4 uA, returns xmp_feed
xmn_stack_p bias_p sink_ref VSS VSS sg13_hv_nmos w=2u l=2u ng=1 $ 2 uA
* The diode's length puts the cascode's source 0.19 to 0.33 V over VSS at every corner,
* above the load's saturation voltage and below the output gate by the cascode's own.
xmn_cascode_bias cascode_bias cascode_bias VSS VSS sg13_hv_nmos w=1u l=3u ng=1 $ VGS of the cascode plus 0.25 V

* input pair, the tap against the sense node
xmp_in_p gate_n tap source source sg13_hv_pmos w=20u l=1u ng=2 $ gm/ID 12, 61 uS, GBW 3.9 MHz with 2.4 pF
xmp_in_n mirror sense source source sg13_hv_pmos w=20u l=1u ng=2 $ same as xmp_in_p
xmn_load_d mirror mirror VSS VSS sg13_hv_nmos w=10u l=2u ng=1 $ 5 uA
xmn_load cascode mirror VSS VSS sg13_hv_nmos w=10u l=2u ng=1 $ same as xmn_load_d
xmn_cascode gate_n cascode_bias cascode VSS sg13_hv_nmos w=10u l=0.5u ng=1 $ 96 uS, a low-impedance entry for Cc

* class-AB stacks
* Each stack and the output device of its side close a translinear loop, so the quiescent
* current is 90 times the 2 uA of a stack whatever the supply. bias_p hangs from VDD and
* bias_n from VSS, so each output gate is held to its own rail and ripple moves neither.
xmn_ab_top bias_n bias_n mid_n VSS sg13_hv_nmos w=2u l=1u ng=1 $ replica of xmn_float
xmn_ab_bot mid_n mid_n VSS VSS sg13_hv_nmos w=1.6u l=0.5u ng=1 $ 1/90 of xmn_out
xmp_ab_top mid_p mid_p VDD VDD sg13_hv_pmos w=3.4u l=0.5u ng=1 $ 1/90 of xmp_out
xmp_ab_bot bias_p bias_p mid_p mid_p sg13_hv_pmos w=4u l=1u ng=1 $ replica of xmp_float

* floating class-AB control
xmn_float gate_p bias_n gate_n VSS sg13_hv_nmos w=2u l=1u ng=1 $ 2 uA
xmp_float gate_n bias_p gate_p gate_p sg13_hv_pmos w=4u l=1u ng=1 $ 2 uA

* push-pull output
* Both devices are driven, so DRIVE sources and sinks several times the 180 uA quiescent.
* With the bias off both gates float, so the power-down clamps below hold them.
xmn_out DRIVE gate_n VSS VSS sg13_hv_nmos w=144u l=0.5u ng=16 $ gm/ID 15 at 180 uA, 2.7 mS
* The kit's MOS PCell takes fingers up to 10 um wide, so xmp_out has 34 fingers of 9 um,
* the finger of xmn_out, where 18 would be 17 um wide.
xmp_out DRIVE gate_p VDD VDD sg13_hv_pmos w=306u l=0.5u ng=34 $ gm/ID 12 at 180 uA, 2.1 mS

xmp_clamp gate_p PDB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ holds xmp_out off in power-down
xmn_clamp gate_n PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ holds xmn_out off in power-down
* The floating control sits between the two clamped gates, so its own gates are clamped too.
* Left floating they kept it half on, and 0.4 uA ran from xmp_clamp to xmn_clamp.
xmp_clamp_float bias_p PDB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ holds xmp_float off
xmn_clamp_float bias_n PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ holds xmn_float off

* cascode compensation
* Cc returns DRIVE's motion as a current through the cascode's source into gate_n, so the
* output stage's own loop has a gain of Cc over the gate capacitance and DRIVE's open-loop
* resistance falls to about 60 ohm near crossover, below the isolation resistor. A second
* capacitor on gate_p would tie that gate to DRIVE and let supply ripple through.
xc_comp cascode DRIVE cap_cmim w=40u l=40u $ 2.4 pF, GBW 3.9 MHz with 61 uS

* isolation resistor and dual feedback
* DRIVE reaches the pin through xr_iso, and SPLIT is tied to DRIVE at the top level so that
* a loop bench can open it there. The pin is sensed through the slow string from FB, and DRIVE
* through Cf above 4.4 kHz, so the fast loop never sees the pin's capacitance.
xr_iso SPLIT VMID VSS rppd w=4u l=1.6u $ 121 ohm, 6 mV at 50 uA
* Cf is four equal units of 57.5 um, the 13,225 um2 of one plate, because the kit allows
* 5,625 um2 a MIM device (MIM.g) and its PCell 8 pF.
xc_fast1 SPLIT sense cap_cmim w=57.5u l=57.5u $ 5 pF, 20 pF in all, with 1.8 Mohm 36 us, 2.5 times 143 ohm on 100 nF
xc_fast2 SPLIT sense cap_cmim w=57.5u l=57.5u $ 5 pF
xc_fast3 SPLIT sense cap_cmim w=57.5u l=57.5u $ 5 pF
xc_fast4 SPLIT sense cap_cmim w=57.5u l=57.5u $ 5 pF
xr_slow1 FB slow1 VSS rppd w=0.5u l=288u $ 150 kohm unit, the divider's
xr_slow2 slow1 slow2 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_slow3 slow2 slow3 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_slow4 slow3 slow4 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_slow5 slow4 slow5 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_slow6 slow5 slow6 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_slow7 slow6 slow7 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_slow8 slow7 slow8 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_slow9 slow8 slow9 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_slow10 slow9 slow10 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_slow11 slow10 slow11 VSS rppd w=0.5u l=288u $ 150 kohm unit
xr_slow12 slow11 sense VSS rppd w=0.5u l=288u $ 150 kohm unit, 1.8 Mohm in all

* sense node equalised during the tap precharge
* For the one-shot after EN rises the sense node is tied to SPLIT, so Cf starts the run empty
* and VMID need not wait out the 36 us of the slow string.
xmn_equalise SPLIT precharge_on sense VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ 20 pF in well under 0.4 us
xmp_equalise SPLIT precharge_b sense VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ twice the NMOS width

.ends pga_vmid
