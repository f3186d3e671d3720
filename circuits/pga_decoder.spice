* Gain code decoder
.subckt pga_decoder G1 G2 EN S1 S2 S3 S4 CC2 CC3 CC4 CB2 CB3 CB4 PD PDB VDD VSS

* read G1, its pull-up kept weak and stacked
* The pins come from a 3.3 V domain of their own, so a high input can sit 0.6 V below VDD.
* The stacked long PMOS keeps the current that then flows in the subthreshold range.
xmn_in1 g1_sense G1 g1_foot VSS sg13_hv_nmos w=0.3u l=6u ng=1 $ against the stack, puts the input threshold at 1.2 to 1.3 V
xmn_foot1 g1_foot PDB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ cuts the input path in power-down, 1 % of xmn_in1's resistance
xmp_in1a g1_stack G1 VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1 $ 16 nA at 125 C with the pin 0.6 V under VDD
xmp_in1b g1_sense G1 g1_stack VDD sg13_hv_pmos w=0.3u l=4u ng=1 $ second of the stack
xmp_hold1 g1_sense PDB VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 $ reads code 00 in power-down, whatever the pin does
* The kit's nmosHV PCell is specified up to 10 um long, so each 80 um pull-down is eight
* equal 10 um devices in series on one gate, the same total length.
xmn_pull1_1 G1 PDB g1_pull1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ pull-down, 0.43 uA at 0.5 V and 1.24 uA at 3.3 V at worst, released in power-down
xmn_pull1_2 g1_pull1 PDB g1_pull2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight
xmn_pull1_3 g1_pull2 PDB g1_pull3 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight
xmn_pull1_4 g1_pull3 PDB g1_pull4 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight
xmn_pull1_5 g1_pull4 PDB g1_pull5 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight
xmn_pull1_6 g1_pull5 PDB g1_pull6 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight
xmn_pull1_7 g1_pull6 PDB g1_pull7 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight
xmn_pull1_8 g1_pull7 PDB VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight

* restore G1 to both polarities
xmn_t1 g1_true g1_sense VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ literal buffer, drives two NAND inputs
xmp_t1 g1_true g1_sense VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ twice the NMOS width for balanced edges
xmn_b1 g1_bar g1_true VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ literal buffer, drives two NAND inputs
xmp_b1 g1_bar g1_true VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ twice the NMOS width for balanced edges

* read G2, its pull-up kept weak and stacked
xmn_in2 g2_sense G2 g2_foot VSS sg13_hv_nmos w=0.3u l=6u ng=1 $ against the stack, puts the input threshold at 1.2 to 1.3 V
xmn_foot2 g2_foot PDB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ cuts the input path in power-down
xmp_in2a g2_stack G2 VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1 $ 16 nA at 125 C with the pin 0.6 V under VDD
xmp_in2b g2_sense G2 g2_stack VDD sg13_hv_pmos w=0.3u l=4u ng=1 $ second of the stack
xmp_hold2 g2_sense PDB VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 $ reads code 00 in power-down
xmn_pull2_1 G2 PDB g2_pull1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ same as xmn_pull1_1
xmn_pull2_2 g2_pull1 PDB g2_pull2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight
xmn_pull2_3 g2_pull2 PDB g2_pull3 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight
xmn_pull2_4 g2_pull3 PDB g2_pull4 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight
xmn_pull2_5 g2_pull4 PDB g2_pull5 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight
xmn_pull2_6 g2_pull5 PDB g2_pull6 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight
xmn_pull2_7 g2_pull6 PDB g2_pull7 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight
xmn_pull2_8 g2_pull7 PDB VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight

* restore G2 to both polarities
xmn_t2 g2_true g2_sense VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ literal buffer, drives two NAND inputs
xmp_t2 g2_true g2_sense VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ twice the NMOS width for balanced edges
xmn_b2 g2_bar g2_true VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ literal buffer, drives two NAND inputs
xmp_b2 g2_bar g2_true VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ twice the NMOS width for balanced edges

* read EN with the same input stage
* Its pull-down is never released, so an undriven EN keeps the IP off.
xmn_in_en en_sense EN VSS VSS sg13_hv_nmos w=0.3u l=6u ng=1 $ same as xmn_in1
xmp_in_ena en_stack EN VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1 $ same as xmp_in1a
xmp_in_enb en_sense EN en_stack VDD sg13_hv_pmos w=0.3u l=4u ng=1 $ second of the stack
xmn_pull_en_1 EN VDD en_pull1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ same as xmn_pull1_1, gate on VDD
xmn_pull_en_2 en_pull1 VDD en_pull2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight
xmn_pull_en_3 en_pull2 VDD en_pull3 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight
xmn_pull_en_4 en_pull3 VDD en_pull4 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight
xmn_pull_en_5 en_pull4 VDD en_pull5 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight
xmn_pull_en_6 en_pull5 VDD en_pull6 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight
xmn_pull_en_7 en_pull6 VDD en_pull7 VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight
xmn_pull_en_8 en_pull7 VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ next of the eight

* power-down lines, PDB high to run
* Each line drives about 0.2 pF of gates and wiring across the IP in a few ns.
xmn_pdb PDB en_sense VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ pulls PDB down with EN low
xmp_pdb PDB en_sense VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 $ twice the NMOS width for balanced edges
xmn_pd PD PDB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ same as xmn_pdb
xmp_pd PD PDB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 $ same as xmp_pdb

* decode S1 (code 00)
* Each output is a NAND and an inverter, both fast to close a switch and slow to open one.
* The old switch therefore opens only after the new one has closed, and the summing node is never left floating.
* S1, S2 and S3 also wait for the compensation lines that their steps need (see below).
xmn_s1a s1_nand_mid g1_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, fast fall turns the switch on
xmn_s1b s1_nand g2_bar s1_gate_mid VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, fast fall turns the switch on
xmn_s1c s1_gate_mid cc4_late s1_gate_mid2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ waits for CC4
xmn_s1f s1_gate_mid2 cc3_late s1_gate_mid3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ waits for CC3
xmn_s1g s1_gate_mid3 cc2_late s1_nand_mid VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ waits for CC2
xmp_s1a s1_nand g1_bar VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ weak rise delays the switch turning off
xmp_s1b s1_nand g2_bar VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ weak rise delays the switch turning off
xmp_s1c s1_nand cc4_late VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ same as xmp_s1a
xmp_s1e s1_nand cc3_late VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ same as xmp_s1a
xmp_s1f s1_nand cc2_late VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ same as xmp_s1a
xmp_s1d S1 s1_nand VDD VDD sg13_hv_pmos w=4u l=0.45u ng=2 $ drives 110 fF up in a few ns
xmn_s1d S1 s1_nand VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1 $ weak pull-down, 8 ns of overlap at the slowest corner

* decode S2 (code 01)
xmn_s2a s2_nand_mid g1_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, fast fall turns the switch on
xmn_s2b s2_nand g2_true s2_gate_mid VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, fast fall turns the switch on
xmn_s2c s2_gate_mid cc3_late s2_gate_mid2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ waits for CC3
xmn_s2e s2_gate_mid2 cc2_late s2_nand_mid VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ waits for CC2
xmp_s2a s2_nand g1_bar VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ weak rise delays the switch turning off
xmp_s2b s2_nand g2_true VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ weak rise delays the switch turning off
xmp_s2c s2_nand cc3_late VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ same as xmp_s2a
xmp_s2e s2_nand cc2_late VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ same as xmp_s2a
xmp_s2d S2 s2_nand VDD VDD sg13_hv_pmos w=4u l=0.45u ng=2 $ drives 110 fF up in a few ns
xmn_s2d S2 s2_nand VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1 $ weak pull-down, 8 ns of overlap at the slowest corner

* decode S3 (code 10)
xmn_s3a s3_nand_mid g1_true VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, fast fall turns the switch on
xmn_s3b s3_nand g2_bar s3_gate_mid VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, fast fall turns the switch on
xmn_s3e s3_gate_mid cc2_late s3_nand_mid VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ waits for CC2
xmp_s3a s3_nand g1_true VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ weak rise delays the switch turning off
xmp_s3b s3_nand g2_bar VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ weak rise delays the switch turning off
xmp_s3e s3_nand cc2_late VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ same as xmp_s3a
xmp_s3d S3 s3_nand VDD VDD sg13_hv_pmos w=4u l=0.45u ng=2 $ drives 110 fF up in a few ns
xmn_s3d S3 s3_nand VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1 $ weak pull-down, 8 ns of overlap at the slowest corner

* decode S4 (code 11)
xmn_s4a s4_nand_mid g1_true VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, fast fall turns the switch on
xmn_s4b s4_nand g2_true s4_nand_mid VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, fast fall turns the switch on
xmp_s4a s4_nand g1_true VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ weak rise delays the switch turning off
xmp_s4b s4_nand g2_true VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ weak rise delays the switch turning off
xmp_s4d S4 s4_nand VDD VDD sg13_hv_pmos w=4u l=0.45u ng=2 $ drives 110 fF up in a few ns
xmn_s4d S4 s4_nand VSS VSS sg13_hv_nmos w=0.3u l=8u ng=1 $ weak pull-down, 8 ns of overlap at the slowest corner

* compensation lines
* CC4 is high for code 00, CC3 for codes 00 and 01, CC2 for every code but 11. Each line rises
* fast, and the taps above wait for it, so a unit is added before the tap moves down the gain.
* Each line falls through a pull-down 2.5 times weaker than a tap's into half its load, so a
* unit is removed only after the tap has moved up. The lines hold no state: a line that also
* waited for the taps would close a loop through them, which lost the operating point.
* CB2 to CB4, each line's driver input, are its complements: they gate the NMOS that holds an
* idle unit's free plate on the op-amp's replica REP. The fast rise stays: a slower one spread the
* switch's charge but let the taps move before their units had closed.
xmn_c4a c4_mid g1_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, fast fall adds the unit
xmn_c4b CB4 g2_bar c4_mid VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ series pair, fast fall adds the unit
xmp_c4a CB4 g1_bar VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ weak rise, as in the taps' NANDs
xmp_c4b CB4 g2_bar VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ weak rise, as in the taps' NANDs
* The 20 um pull-downs are two 10 um devices in series, for the same reason as the pins' ones.
xmp_c4_drive CC4 CB4 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=2 $ drives 60 fF up in a few ns
xmn_c4_drive_1 CC4 CB4 cc4_foot VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ 2.5 times weaker than a tap's pull-down
xmn_c4_drive_2 cc4_foot CB4 VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ second half of the 20 um

xmn_c3a CB3 g1_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ fast fall adds the unit
xmp_c3a CB3 g1_bar VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ same as xmp_c4a
xmp_c3_drive CC3 CB3 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=2 $ same as xmp_c4_drive
xmn_c3_drive_1 CC3 CB3 cc3_foot VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ same as xmn_c4_drive_1
xmn_c3_drive_2 cc3_foot CB3 VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ second half of the 20 um

xmn_c2a CB2 g1_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ fast fall adds the unit
xmn_c2b CB2 g2_bar VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ fast fall adds the unit
xmp_c2a c2_up g1_bar VDD VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ same as xmp_c4a
xmp_c2b CB2 g2_bar c2_up VDD sg13_hv_pmos w=0.3u l=8u ng=1 $ same as xmp_c4a
xmp_c2_drive CC2 CB2 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=2 $ same as xmp_c4_drive
xmn_c2_drive_1 CC2 CB2 cc2_foot VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ same as xmn_c4_drive_1
xmn_c2_drive_2 cc2_foot CB2 VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ second half of the 20 um

* late copies of the lines for the taps
* A tap reads its lines through a slow rising edge, so that each unit switch has conducted for
* about 3 ns before the tap that needs it closes. The delay lies outside the taps' own series
* stacks, so the make-before-break overlap loses only what the advance gains on a step down.
xmn_c2_delay cc2_delay CC2 VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ weak fall, the 3 ns by which the unit precedes its tap
xmp_c2_delay cc2_delay CC2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ fast rise, the late copy falls with its line
xmn_c2_late cc2_late cc2_delay VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ restores the edge
xmp_c2_late cc2_late cc2_delay VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ restores the edge
xmn_c3_delay cc3_delay CC3 VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ same as xmn_c2_delay
xmp_c3_delay cc3_delay CC3 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ same as xmp_c2_delay
xmn_c3_late cc3_late cc3_delay VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ same as xmn_c2_late
xmp_c3_late cc3_late cc3_delay VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ same as xmp_c2_late
xmn_c4_delay cc4_delay CC4 VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 $ same as xmn_c2_delay
xmp_c4_delay cc4_delay CC4 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ same as xmp_c2_delay
xmn_c4_late cc4_late cc4_delay VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ same as xmn_c2_late
xmp_c4_late cc4_late cc4_delay VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ same as xmp_c2_late
.ends pga_decoder
