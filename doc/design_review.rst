Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Every finding below came with a failing case
worked by hand, and the plan was fixed as shown. No limit of the
specification was eased. A second reading of the plan added findings 8 and 9,
and a review of the plan for the drawn core and the model added findings 10
to 14. Findings 15 and 16 were met while the model was built.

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
