Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Every finding below came with a failing case
worked by hand, and the plan was fixed as shown. No limit of the
specification was eased. A second reading of the plan added findings 8 and 9,
and a review of the plan for the drawn core and the model added findings 10
to 14. Findings 15 and 16 were met while the model was built. A review of
the whole design with the core extracted added findings 17 to 23, each case
run again on the circuit before it was accepted, and a review of the plan for
the VMID pin and the power-down added findings 24 to 28. A review of the VMID
pin as built, with the core extracted and every case run at ss_cold with
1 Vpp differential output and 10 pF on VMID, added findings 29 to 31, and a
review of the plan for band linearity and the VMID pin added findings 32 to
35. A review of the design at 00db9f0 added findings 36 and 37, and a review
of the plan to draw the inverter, the VMID block, the bias and the decoder
added findings 38 to 42.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The offset budget left out the noise gain. At the 30 dB step the
       input-referred offset is 1.063 times the core op-amp's, so 2.5 mV
       sigma and 1 mV systematic give 9.1 mV at 3 sigma, over the 9 mV limit.
     - serious
     - At most 2.0 mV sigma in each op-amp and 0.5 mV systematic (7.0 mV in
       all), with a PMOS input pair of at least 30 um2 a device.
     - Row offset_30db (30 samples in CI) and ``make offset-300``.
   * - 2
     - Phase margin was budgeted at typical. GBW follows 1/(R C), so at
       ff_hot the 0 dB step crosses near 40 MHz and the summing-node,
       second and mirror poles leave 52 degrees.
     - serious
     - Budget at ff_hot: second pole above 320 MHz or carrying the nulling
       zero, mirror pole above 400 MHz, the closed switch counted in the
       summing-node pole, 10 kohm inverter resistors.
     - Rows pm_gain_stage, pm_inverter and pm_vmid_buffer at every corner.
   * - 3
     - A start-up figure taken as the time to 99% of the final current
       passes a dead bias, whose leakage follows VDD to the end of the ramp.
     - serious
     - The figure is the last exit from 1% of the final current. When the
       final current lies outside 2.5 to 30 uA, or is still moving near the
       end of the run, the figure is the whole run after the crossing, which
       fails the row.
     - Row startup at every corner, the planted fault
       startup_injector_shorted, and the settling tests in
       tests/test_measure.py (a dead bias and a reversed current must fail).
   * - 4
     - The THD estimate used the loop gain at 200 kHz instead of at the
       harmonics and ignored the Miller capacitor's local loop.
     - moderate
     - THD re-estimated from the gate-referred error and the loop gain at
       each harmonic. The bench's numerical floor must lie below -80 dBc.
     - Rows thd_20db and thd_20db_stretch, tests/test_thd_floor.py and the
       THD tests in tests/test_measure.py.
   * - 5
     - A uniform series string tapped on unit boundaries misses the 20 dB
       step by 0.21 to 0.24 dB with 18 units.
     - moderate
     - The string is built from one rppd unit in series and parallel
       groups, with rounding held to 0.15 dB on every step.
     - Row gain_138k at every code and corner. The gain bench also prints
       each step's ratio error (ratio_err_db).
   * - 6
     - Bias currents follow 1/(mobility Cox R^2), so a second stage sized
       for 1 mA at typical runs near 0.6 mA at ss_cold.
     - moderate
     - Every block is sized at both ends and the second stage is specified
       by its gm (at least 5 mS at every corner).
     - Loop and THD rows at ss_cold and ff_hot.
   * - 7
     - An NMOS input pair puts the op-amp at 13 to 15 nV/rtHz at 500 kHz
       and 125 C, on its budget line.
     - moderate
     - PMOS input pair, budgeted at 12 nV/rtHz.
     - Row noise_30db at every corner.
   * - 8
     - The VMID buffer carries the source's return current, up to 37 uA
       peak at the 0 dB step with 1 Vpp differential output. A class-A
       output of 25 uA would pass every row while the outputs clip, since
       the function tone was small.
     - serious
     - The buffer sources and sinks at least 50 uA peak at every corner.
       The function bench scales its tone to 1 Vpp differential output on
       every code.
     - Row vmid_drive_50ua of the project's own (VMID within 10 mV while
       the buffer sources and sinks 50 uA at 200 kHz, every corner), and row
       function_corners, whose tone is 1 Vpp differential on every code.
   * - 9
     - The crossings listed no fast, hot, low-supply case, where currents
       are 1.6 times typical with 0.6 V less headroom than at ff_hot.
     - moderate
     - The crossings include ff at 125 C and 3.0 V with bcs passives, and ss
       at 125 C is run at 3.0 V.
     - ``make crossings``, which runs each block's shortest bench there,
       recorded in doc/results.rst. Every bench met its row.
   * - 10
     - Once pga_core is simulated from its extraction, a planted slip in
       circuits/pga_core.spice (one ladder unit left out) leaves the GDS
       and so every figure unchanged, and the fault is not caught.
     - serious
     - The circuit fault that must move a figure of the model is planted in
       a block that stays schematic (one of the inverter's feedback units
       left out, -1.16 dB on every step).
     - Fault inverter_feedback_unit_missing in signoff/pga.toml, caught by
       row model_gain_error at every corner. Run by hand at tt on a patched
       copy, it put the model's gain error at 1.25 dB while model_agreement
       stayed at 0.013 dB.
   * - 11
     - signoff plants a fault in a copy of the project and builds nothing,
       so a patch to the layout script leaves the old GDS in place and DRC
       and LVS still pass.
     - moderate
     - The layout fault carries ``build = "make layout"``, and the script
       writes only to the relative build/gds/.
     - The layout fault layout_sum_via_missing in signoff/pga_core.toml,
       caught by lvs.
   * - 12
     - A model whose gain and pole are fitted to the whole PGA agrees with
       it by construction, within 0.01 dB on the 30 dB step, whatever the
       circuit does.
     - moderate
     - The model's parameters come from the blocks simulated apart, and the
       composed model is compared with a separate run of the whole rx_pga.
     - Row model_agreement at every corner (0.012 to 0.018 dB from
       ``signoff sim signoff/pga.toml model`` at each corner), and
       test_stage_run_without_its_source_fails_agreement in
       tests/test_modelfit.py, where the stage run without its 100 ohm source
       puts the 30 dB step 0.78 dB off and the agreement fails.
   * - 13
     - A command deck that includes circuits/rx_pga.spice before
       $SIGNOFF_NETLIST simulates the schematic core, since ngspice keeps the
       first definition of a subcircuit.
     - moderate
     - $SIGNOFF_NETLIST is included first in every command deck, and the
       model bench prints where its core came from.
     - The model bench's log (command.log of each corner) begins with
       "model: core netlist pga_core, extracted by Magic". The decks in
       benches/model/ include the netlist before circuits/rx_pga.spice.
   * - 14
     - A fixed 10 uA bench current runs the core's tail at 280 uA where the
       constant-gm bias gives about 450 uA at ff_hot, so the core's loop
       reads high at the corner where its margin is budgeted.
     - moderate
     - The core_loop bench includes pga_bias, pga_vmid, pga_inverter and
       pga_decoder from circuits/ without listing them as cells, so the bias
       follows the corner and the core sees its real loads.
     - Row core_pm_0db in signoff/pga_core.toml at every corner, and the
       crossings (``make crossings``).
   * - 15
     - The model bench compares gains in dB, so a model whose output is in
       phase with the source, where the gain stage inverts, agrees within
       0.02 dB. A system simulation built on it would carry the wrong sign.
     - moderate
     - The model inverts. Its compiled form is tested for the sign of its
       gain.
     - test_output_inverts in tests/test_model_va.py.
   * - 16
     - Second- and third-order terms fitted from the stage at 200 kHz and
       applied without memory keep the model's THD flat across the band,
       while the transistors' THD on the 20 dB step rises from -100 dBc at
       200 kHz to -69 dBc at 1.104 MHz. Spectra on the model would read the
       distortion near the band edge about 25 dB too low
       (-84 dBc against -59 dBc on the 30 dB step at 1.104 MHz).
     - serious
     - The stage and the inverter are also run at 1.104 MHz, and the model
       carries a second pair of terms on the rate of change of its output,
       which grow as f^2. The stage is loaded by the real inverter in its
       block run, since an ideal load into VMID added 6 dB of HD2.
     - test_terms_on_the_rate_recovered_from_two_frequencies in
       tests/test_modelfit.py and
       test_second_order_term_on_the_rate_grows_with_frequency in
       tests/test_model_va.py. The model bench prints the model's THD at
       200 kHz and 1.104 MHz beside the transistors' in doc/results.rst.
   * - 17
     - The VMID buffer was a Miller two-stage whose output pole was the pin
       (1.2 mS of output gm). With 100 pF on VMID its loop kept 35.8 deg at
       tt, 37.1 at ss_cold and 33.9 at ff_hot.
     - serious
     - A two-stage buffer with a class-AB push-pull output of about 4.8 mS
       and its Miller capacitor placed for 1 nF, so the crossover stays near
       0.3 to 0.5 MHz and the pin's pole stays above it over 10 pF to 1 nF.
       It reads 86.5 deg at 100 pF and 64.4 deg at 1 nF at the worst corner.
     - Rows pm_vmid_100p and pm_vmid_1n beside the locked pm_vmid_buffer
       at 10 pF, every corner.
   * - 18
     - The source returns its current through VMID, about 13.1 kohm at the
       0 dB step, and the class-A source gave at most 76 uA at ss_cold. THD
       at 200 kHz on the 0 dB step rose from -90.1 dBc at 2.0 Vpp
       differential to -56.9 dBc at 2.4 Vpp at ss_cold.
     - serious
     - The push-pull output runs about 180 uA in each device at tt and
       sources and sinks well past 150 uA. At ss_cold THD now reads
       -93.1 dBc at 2.0 Vpp and -91.3 dBc at 2.4 Vpp.
     - Rows vmid_drive_150ua (the excursion at 150 uA at most 3.3 times that
       at 50 uA) and thd_full_scale_0db (2.4 Vpp, at most -60 dBc), every
       corner.
   * - 19
     - VMID was VDD/2 behind an 800 kHz tap filter, and the gain stage and
       the inverter pass it with different closed-loop bandwidths. The
       input-referred rejection of VDD ripple was 57.7 dB at 138 kHz and
       45.7 dB at 1.104 MHz at ss_cold.
     - serious
     - As finding 25 corrects: a 2.4 Mohm divider with 7.3 pF on its tap
       (a 36 kHz corner) and output gates held to their own rails. VMID
       over VDD reads at most -17.4 dB at 138 kHz and -29.1 dB at
       1.104 MHz.
     - Rows psrr_138k (60 dB) and psrr_1m (50 dB) on every step at every
       corner. benches/psrr.sp prints VMID over VDD beside them.
   * - 20
     - The model's VMID was an ideal VDD/2 behind 10 ohm with no current
       limit, its output had no supply term and OUTN mirrored OUTP exactly,
       so a system simulation of overload or supply ripple passed where the
       transistors failed.
     - moderate
     - model/rx_pga.va holds VMID as a buffer with its fitted output
       impedance and its source and sink limits, a path from VDD and one
       from VMID to the output on each step (fitted from
       benches/model/supply.sp), and the inverter's own pole, so OUTN lags
       OUTP. The model bench fits each from block runs at the corner.
     - Row model_overload at every corner, and the model bench's printed
       supply rejection beside the transistors'.
   * - 21
     - The IP drew its 9 mW whenever VDD was present, and while the logic
       domain that drives G1 and G2 is off the code was undefined and the
       input stages could sit at their trip point.
     - moderate
     - Pin EN, read by the decoder's input stage like G1 and G2, makes the
       power-down lines PD and PDB. With EN low the bias holds its beta
       multiplier and start-up off and pulls every amplifier's reference
       line to VDD, each op-amp clamps its first-stage output to VSS so
       OUTP and OUTN are left to their loads, the VMID string opens and the
       buffer's output devices and floating control are clamped off, and
       the decoder reads code 00. Weak pull-downs (0.3/80 um NMOS, 0.43 to
       1.24 uA over the corners) hold EN, G1 and G2, and the G pull-downs
       are released in power-down. The start-up is kicked from PDB, so it
       fires on EN's rise with the supply up, and the VMID tap is
       precharged for about 0.4 us after EN rises.
     - Rows off_current, wake, open_pins, open_pins_level, en_open and
       en_open_level at every corner, and the planted faults
       en_pulldown_missing (caught by en_open) and bias_clamp_polarity
       (caught by wake).
   * - 22
     - layout/pga_core.py centred each ladder section by unit count. The
       30 dB step's input section is the one unit r1 in series with four
       parallel units, and r1 sat at slot 1 of 36, so the section's
       resistance-weighted centroid was slot 5.25 and a gradient of 0.1% a
       slot moved that step by 0.11 dB.
     - moderate
     - A new order, from the search in layout/ladder_order.py, puts r1 on
       the centre and every step's input and feedback sections at slot
       18.000. layout/ladder_plan.py computes each section's centroid from
       its resistance under a gradient, and the layout script stops if one
       is off the centre. No unit changed, so the schematic is the same.
     - The layout script's check, tests/test_ladder_plan.py (the old order
       must fail at slot 5.25), and LVS in signoff/pga_core.toml.
   * - 23
     - decoder_s2_polarity was caught because a make-before-break
       measurement found no crossing and voided the run, not because the
       count of good codes dropped.
     - moderate
     - benches/decoder.sp measures make-before-break only when all four
       codes close their own switch. With the fault it reads codes_ok = 2
       at tt.
     - The fault decoder_s2_polarity, caught by row decoder_onehot.
   * - 24
     - A buffer whose dominant pole is the pin has an output impedance of
       1/Gm below crossover, so 10 mV at 150 uA asks for 15 mS and a
       240 MHz crossover at 10 pF, beyond sg13_hv mirrors and the budget.
     - serious
     - The 50 uA row stays as it is, the 150 uA row asks only that no limit
       is reached, and the buffer may spend 0.5 mA. Its output impedance
       at 200 kHz is 101 ohm at tt and 137 ohm at ss_cold. The 100 nF goal
       is not met (36 to 45 deg).
     - Rows vmid_drive_50ua, vmid_drive_150ua, pm_vmid_100p and pm_vmid_1n.
   * - 25
     - The residue f (2/f1 - 1/f2) is 2 G f/GBW, and referred to the input
       it is VMID times f/GBW on every step, so widening the high steps
       does nothing and lowering GBW costs rejection decibel for decibel.
     - serious
     - VMID over VDD at most -14 dB at 138 kHz and -22 dB at 1.104 MHz,
       output devices referenced to their own rails, and GBW at least
       40 MHz at ss_cold (48 MHz measured, the op-amp unchanged).
     - Rows psrr_138k and psrr_1m, and the printed ratio.
   * - 26
     - Every bench runs with rshunt = 1e12, which holds an undriven node at
       0 V from the operating point on, so open-pin rows pass with every
       pull-down missing.
     - serious
     - benches/open_pins.sp charges each undriven pin to vlogic through its
       driver, lets go at 2 us, and feeds the pin 100 nA from vlogic with a
       2 pF pad on it. The pin must fall below 0.5 V, and then the gain is
       within 0.5 dB of 0 dB (G1 and G2 undriven) or the current into VSS
       meets the off-current limit (EN undriven).
     - Rows open_pins, open_pins_level, en_open and en_open_level, and the
       fault en_pulldown_missing, which reads about 2.3 mA into VSS at tt.
   * - 27
     - With EN low the logic may hold G1 and G2 high, and the pull-downs
       then draw up to 4 uA into VSS, which a VDD reading misses. Unpowered
       stages leave nodes floating into powered gates, and a run that starts
       with EN low never sees where EN's fall during a tone leaves them.
     - serious
     - The G pull-downs are released and the G input stages cut in
       power-down, every gate that a clamp holds is clamped on both sides
       (the first cut left the VMID buffer's floating control half on,
       0.4 uA between its two clamps), and benches/off_current.sp meters all
       current into VSS over the last four periods of a full-scale tone on
       the 30 dB step after EN has fallen in its middle.
     - Row off_current at every corner.
   * - 28
     - On the 0 dB step the tap T4 swings 0.91 times the source about
       VMID, so switch S4's junction conducts near 4.8 Vpp differential.
       At ss_cold that knee, VMID's limit and the output swing lie within 8%
       of each other, and a model that clips only at VMID and the rails is
       15 to 30% off.
     - serious
     - The model bends tap T4 through a junction fitted from the 0 dB
       step's DC sweep, clips each amplifier at its fitted swing and limits
       VMID's current. The model bench finds the -40 dBc level of the model
       and of the transistors by bisection and prints the limit that sets
       it. The tap junction sets it at every corner, and model over
       transistors reads 1.003 at tt, 1.002 at ss_cold and 1.004 at ff_hot
       (4.73, 4.60 and 4.81 Vpp on the transistors).
     - Row model_overload at every corner.
   * - 29
     - VMID carries the source's return current, and its motion reaches
       OUTP minus OUTN at f/GBW. The class-AB output's nonlinear impedance
       gave THD at 550 kHz of -85.2, -74.4 and -64.3 dBc on the 10, 20 and
       30 dB steps, against -91.2, -77.1 and -66.3 with the earlier class-A
       buffer on the same extracted core.
     - serious
     - The redesigned buffer (finding 33) keeps the pin's impedance linear
       in the band. With it, and the gain stage still on one Cc, THD at
       550 kHz on the 20 and 30 dB steps at ss_cold lay within 0.2 dB of
       that with an ideal source on VMID (a copy of benches/thd.sp with a
       550 kHz tone, not committed).
     - Row thd_550k at every corner, with 10 pF on VMID.
   * - 30
     - One Miller capacitor sized for the 0 dB step's noise gain of 1.5
       also serves the 30 dB step's 16.8, so the loop gain at 550 kHz is
       about 14 dB there. THD at 550 kHz, whose second harmonic lands at the
       band edge, was -74.4 dBc on the 20 dB step and -64.3 on the 30 dB
       step, and the 30 dB step drooped 0.578 dB at 1.104 MHz.
     - serious
     - Cc is four equal cmim units on the op-amp's compensation node COMP.
       The 0, 10, 20 and 30 dB steps run with four, three, two and one of
       them (sizing/comp_sizing.py, budgeted at ff_hot). Three units are
       switched by NMOS switches on COMP, driven by decoder lines, and never
       by a switch in series with OUT. The inverter keeps all four.
     - Rows thd_550k, pm_core_steps and code_settle, and the stretch
       flatness row.
   * - 31
     - The VMID buffer kept 32.8 degrees with 10 nF on the pin and 36.1
       with 100 nF at ss_cold, so a board that decouples its mid-supply
       reference would make it ring.
     - serious
     - A 121 ohm rppd isolation resistor between the buffer and the pin,
       with dual feedback: DC from the pin through FB and a slow string, AC
       from the amplifier's own output through 20 pF. The resistor's drop
       counts in the drive row.
     - Row pm_vmid_any (10 pF to 100 nF in 1-2-5 steps) beside pm_vmid,
       pm_vmid_100p and pm_vmid_1n.
   * - 32
     - With dual feedback the fast path never passes FB, so a loop opened
       at FB sees only the slow loop, which crosses with about 90 degrees
       whatever the fast loop does. The loop measure also took only the
       first unity crossing.
     - serious
     - pga_vmid brings the amplifier's output out as DRIVE and the point
       where the two feedback paths leave it as SPLIT, tied at the top
       level. The loop benches break the loop there and print the break at
       FB as a second figure. benches/measure.py reports the worst margin
       over every unity crossing.
     - The VMID margin rows, and tests of the loop measure with three
       crossings, the worst first and last.
   * - 33
     - A resistor small enough for the drive row (about 60 ohm beside the
       buffer's own drop) leaves the amplifier's open-loop output resistance
       of about 200 ohm to see the pin's capacitor as a pole and a zero 4.3
       apart, which costs up to 38 degrees near 3 nF. Tripling the output
       stage's gm breaks the 0.5 mA row at ff_hot.
     - serious
     - Cc enters the output stage's gate through an NMOS cascode, whose
       local loop brings the amplifier's output resistance near crossover
       to 72 to 75 ohm, below the 121 ohm resistor, within the block's
       current (sizing/vmid_sizing.py). The first cut with a plain Miller
       output kept only 57.9 degrees with 200 pF.
     - Row pm_vmid_any.
   * - 34
     - At ff_hot the 0 dB step's margin leans on the nulling zero near
       80 MHz. With a quarter of Cc on the 20 dB step the zero moves to
       about 320 MHz, the second pole falls from about 270 to 160 MHz, and
       the margin is about 53 degrees. Raising Rz brings the Rz-C1 pole down
       to about 40 MHz.
     - serious
     - Rz stays at 720 ohm, and each step takes the fewest units whose
       budget at ff_hot reaches 65 degrees (five above the 60 designed for,
       the budget's excess over the simulated 0 dB loop): three units on
       the 10 dB step, two on the 20 dB step and one on the 30 dB step.
     - Row pm_core_steps at every corner.
   * - 35
     - With capacitance removed before the tap moves up, the 0 dB step runs
       for the decoder's skew with a quarter of its Cc and a crossover above
       its other poles. It recovers in well under 2 us, so a settling row
       passes.
     - serious
     - The decoder's compensation lines rise fast and fall through a weaker
       pull-down than the taps' lines, so a unit is added before a tap
       moves down the gain and removed after a tap has moved up. The
       decoder bench measures that order on every code change that changes
       the units, and the fault comp_order_reversed swaps it.
     - Row comp_order and the fault comp_order_reversed. Row code_settle
       prints each change's peak excursion.
   * - 36
     - ``.ci/run`` took 32 to 37 minutes on 8 cores with nothing else
       running, over the specification's aim of 30, and its children used
       about 280 CPU-minutes, so four more drawn blocks had no room.
     - serious
     - Each bench's cost was found at tt before it was cut (doc/results.rst).
       The decoder bench is bounded at a 5 ns step (163 to 39 CPU-s), the
       VMID loops sweep the DRIVE break alone and use alter in place of
       reset (191 to 90 CPU-s), the THD windows hold four periods at
       200 kHz and five at 550 kHz, and the offset bench averages 15 us
       after the supply ramp. No row, corner, capacitance or crossing was
       dropped, and the figures tried before and after agree within
       0.001 dB, 0.001 deg, 0.02 ns and 0.4 uV.
     - The CI time in the README, from a named run.
   * - 37
     - ``make check`` and ``make typical`` installed requirements.txt into
       whichever python3 came first on PATH. Debian's own Python 3.13 is
       marked externally managed, so pip stopped with
       "externally-managed-environment".
     - serious
     - A virtual environment under build/venv serves every target and
       every bench post, and ``.ci/run`` installs python3-venv.
     - ``make deps`` and ``make test`` run in a clean clone with only the
       system's directories on PATH (doc/results.rst).
   * - 38
     - Six planted faults patched only the schematics of blocks that are
       now drawn. Once a block's extraction is simulated they cannot move
       a figure, and pga.toml runs no LVS.
     - serious
     - Each of the six patches puts the same slip into the block's
       schematic and its layout script, so LVS still matches, and redraws
       its block's GDS (``build = "make layout-BLOCK"``).
     - The faults of the CI run. In the run of 18295dd two of them
       (code_glitch_ties_on_out and bias_clamp_polarity) failed to build,
       because two redraws raced on the kit's fixed file names in the
       temporary folder; each layout script now has a folder of its own.
   * - 39
     - The configurations ran one after another, so four more of them, each
       with its DRC, LVS, extraction and a row at three corners, came on
       top of the whole PGA's run.
     - serious
     - ``make signoff`` runs the whole PGA's configuration on all cores but
       one and the five drawn blocks' configurations one after another on
       the last core, and every block has a GDS target of its own.
     - The CI time of finding 36.
   * - 40
     - The VMID buffer's Cf was one cmim of 13,225 um2 and 20 pF, where
       rule MIM.g allows 5,625 um2 a device and the PCell 8 pF.
     - serious
     - Cf is four parallel units of 57.5 um in the schematic and the
       layout. The other long or wide devices were checked too: the
       decoder's 80 um and 20 um devices became series stacks of 10 um,
       the VMID buffer's output PMOS 34 fingers of 9 um, the bias's
       450 um pull-up stays one device, which the PCell draws and LVS
       reads back at its length.
     - DRC and LVS of every block's configuration.
   * - 41
     - The decoder's locked row read static gate levels, which a
       capacitance-only extraction cannot move, while the make-before-break
       overlap was printed and gated by nothing.
     - serious
     - The drawn decoder's row is the compensation order on its own
       extraction, and row tap_overlap holds the overlap to at least 2 ns.
     - Row decoder_order in signoff/pga_decoder.toml with the fault
       comp_order_reversed planted there too; row tap_overlap.
   * - 42
     - With fixed seeds the decks are deterministic, so "within run-to-run
       noise" could not judge the move of the op-amp into a cell of its
       own.
     - moderate
     - The op-amp cell keeps the core's geometry: the flattened core is
       the same on every layer and its extraction is the same byte for
       byte. code_glitch, pm_core_steps and psrr_1m were recorded before
       and after the inverter was drawn (doc/results.rst).
     - The records in doc/results.rst.
