* PGA constant-gm bias
.subckt pga_bias IBIAS_CORE IBIAS_INVERTER IBIAS_VMID PD PDB VDD VSS

* beta multiplier, K = 4
xmp_ref pbias pbias VDD VDD sg13_hv_pmos w=10u l=2u ng=1 $ 10 uA, gm/gds 1400 keeps the mirror ratio off VDD
xmp_copy nbias pbias VDD VDD sg13_hv_pmos w=10u l=2u ng=1 $ same as xmp_ref
xmn_ref nbias nbias VSS VSS sg13_hv_nmos w=32u l=4u ng=4 $ gm/ID 10 at 10 uA, L 4 for gm/gds 330
xmn_wide pbias nbias degen VSS sg13_hv_nmos w=128u l=4u ng=16 $ four xmn_ref
* Four equal units in series, drawn side by side. Each is 16.8 um, not 17, since the six extra
* heads add about 105 ohm; the string then reads 8.824 kohm at tt against 8.822 for one 68 um body.
xr_degen1 degen degen1 VSS rppd w=2u l=16.8u $ 8.8 kohm in all for 10 uA out, under the square-law 10 kohm in moderate inversion
xr_degen2 degen1 degen2 VSS rppd w=2u l=16.8u $ same unit
xr_degen3 degen2 degen3 VSS rppd w=2u l=16.8u $ same unit
xr_degen4 degen3 VSS VSS rppd w=2u l=16.8u $ same unit

* start-up
* The pull-up is one very long PMOS so that it draws about 70 nA once running.
* Its gate goes to VSS rather than nbias, because with nbias there the operating point failed to converge at ss_cold.
* Keep it one device: split into a series stack, its inner nodes ran to -10 V in transients and stalled the time step.
* The kit gives 10 um as pmosHV's longest channel, but its PCell draws this one straight, clean in
* DRC, and LVS reads it back at 450 um, so it stays one device along the block's lower edge.
* It charges its own gate capacitance slowly, so xc_kick lifts kick with PDB, which follows the
* supply ramp with EN high and steps up when EN rises with the supply already up.
* It stays on in power-down, where xmn_clear holds kick low against its 70 nA. A gate on PD
* pulled kick down as PD fell and cancelled EN's step, and a switch in its source left a node
* that the long channel drove to -19 V.
xmp_pull kick VSS VDD VDD sg13_hv_pmos w=0.3u l=450u ng=1 $ weak pull-up, 0.7 % of the branch current
xmn_sense kick nbias VSS VSS sg13_hv_nmos w=8u l=4u ng=1 $ quarter of xmn_ref, 35x the pull-up current
xmn_kick pbias kick nbias VSS sg13_hv_nmos w=0.5u l=2u ng=1 $ small, limits the start-up surge
xc_kick kick PDB cap_cmim w=14u l=14u $ 0.3 pF, lifts kick to about two thirds of the ramp or of EN's step

* power-down clamps
* The PMOS bias lines go to VDD and the NMOS lines to VSS, so every mirror and amplifier is off.
xmn_clear kick PD VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 $ empties xc_kick for the next wake-up, weak so PD's late fall costs little of the step
xmp_off_p pbias PDB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ holds the PMOS pair off
xmn_off_n nbias PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ holds the NMOS pair and the sinks off
xmp_off_core IBIAS_CORE PDB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ turns the core's mirrors off
xmp_off_inverter IBIAS_INVERTER PDB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ turns the inverter's mirrors off
xmp_off_vmid IBIAS_VMID PDB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 $ turns the VMID buffer's mirrors off

* output sinks
xmn_core IBIAS_CORE nbias VSS VSS sg13_hv_nmos w=32u l=4u ng=4 $ copy of xmn_ref
xmn_inverter IBIAS_INVERTER nbias VSS VSS sg13_hv_nmos w=32u l=4u ng=4 $ copy of xmn_ref
xmn_vmid IBIAS_VMID nbias VSS VSS sg13_hv_nmos w=32u l=4u ng=4 $ copy of xmn_ref
.ends pga_bias
