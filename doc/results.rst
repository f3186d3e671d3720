Results of runs outside CI
==========================

These runs take longer than CI allows or are run once before the corners are
closed. Each section names the command that made its figures and says
whether pga_core was simulated from its schematic or from the extraction of
its layout. The inverter, the VMID buffer, the bias and the decoder are
always schematic.

Crossings
---------

Each block's shortest bench was run at the crossings that the specified
ranges allow, with ``make crossings`` on 2026-12-22. The transistor and
temperature crossings use the locked corners with ``--at``, and the passives
against transistors use the two extra corners of crossings/pga_crossings.toml
(ss transistors with bcs passives at 3.0 V and -40 C, ff transistors with wcs
passives at 3.6 V and 125 C). Every figure met its row. The vmid_drive_50ua
column was run again the same day with ``signoff sim ... vmid_drive`` at the
same crossings, after its figure became the larger excursion from the quiet
level instead of half the peak-to-peak swing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - pm_gain_stage (deg)
     - pm_inverter (deg)
     - pm_vmid_buffer (deg)
     - vmid_drive_50ua (mV)
     - startup (us)
     - decoder_onehot
   * - ss, 125 C, 3.0 V, wcs passives
     - 78.6
     - 82.8
     - 80.2
     - 3.55
     - 0
     - 4
   * - ff, 125 C, 3.0 V, bcs passives
     - 70.0
     - 76.1
     - 76.5
     - 2.00
     - 0
     - 4
   * - ff, -40 C, 3.0 V, bcs passives
     - 70.0
     - 76.0
     - 76.4
     - 1.66
     - 0
     - 4
   * - ss, -40 C, 3.0 V, bcs passives
     - 71.2
     - 77.3
     - 76.3
     - 1.70
     - 0
     - 4
   * - ff, 125 C, 3.6 V, wcs passives
     - 78.2
     - 82.1
     - 80.5
     - 3.33
     - 0.55
     - 4

A start-up figure of 0 means that the bias current was already within 1% of
its final value when the supply crossed 3.0 V.

The table above was made on the schematic of every block, with the
estimated wire loads of pga_core. ``make crossings`` was run again on
2026-12-22 once pga_core was drawn, so every bench below simulates the
extracted core beside the schematic inverter, VMID buffer, bias and decoder.
It now also runs the gain bench (gain_138k and flatness) and the drawn
core's own loop bench (core_pm_0db in signoff/pga_core.toml), with
crossings/pga_core_crossings.toml for the two corners of passives against
transistors. core_loop gave the same figures as pm_core, since both open the
same loop around the same extraction. Every figure met its row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - gain_138k (dB)
     - flatness, 0 to 20 dB (dB)
     - flatness_30db, stretch (dB)
     - pm_gain_stage and core_pm_0db (deg)
     - pm_inverter (deg)
     - pm_vmid_buffer (deg)
     - vmid_drive_50ua (mV)
     - startup (us)
     - decoder_onehot
   * - ss, 125 C, 3.0 V, wcs passives
     - 0.091
     - 0.077
     - 0.676
     - 81.3
     - 82.8
     - 80.3
     - 3.55
     - 0
     - 4
   * - ff, 125 C, 3.0 V, bcs passives
     - 0.122
     - 0.031
     - 0.297
     - 72.9
     - 76.1
     - 76.6
     - 2.00
     - 0
     - 4
   * - ff, -40 C, 3.0 V, bcs passives
     - 0.124
     - 0.025
     - 0.239
     - 73.1
     - 75.9
     - 76.5
     - 1.66
     - 0
     - 4
   * - ss, -40 C, 3.0 V, bcs passives
     - 0.124
     - 0.027
     - 0.252
     - 74.0
     - 77.2
     - 76.4
     - 1.70
     - 0
     - 4
   * - ff, 125 C, 3.6 V, wcs passives
     - 0.091
     - 0.071
     - 0.620
     - 81.1
     - 82.1
     - 80.6
     - 3.33
     - 0.55
     - 4

The gain stage's margin is 2.7 to 3.1 degrees higher than on the schematic
at every crossing, as at the three corners (see the section on the drawn
core below). The other blocks are still schematic and their figures are
unchanged. The 30 dB step droops most with wcs passives at 125 C
(0.676 dB). GBW follows 1/(R Cc) of the bias resistor and the Miller
capacitor, and both are largest there.

Offset with 300 samples
-----------------------

``make offset-300`` on 2026-12-22 ran the offset bench with 300 mismatch
samples at tt, ss_cold and ff_hot on the schematic. The figure is vos_mv, the
input-referred offset at the 30 dB step without trim. The specification
allows 9 mV at 3 sigma about the mean, and every corner is well within it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma (mV)
     - Mean (mV)
     - Mean - 3 sigma (mV)
     - Mean + 3 sigma (mV)
     - Least sample (mV)
     - Greatest sample (mV)
   * - tt
     - 1.34
     - 0.18
     - -3.85
     - 4.21
     - -3.64
     - 3.92
   * - ss_cold
     - 1.20
     - 0.14
     - -3.46
     - 3.75
     - -3.19
     - 3.39
   * - ff_hot
     - 1.59
     - 0.25
     - -4.53
     - 5.03
     - -4.38
     - 4.81

CI's own offset_30db row draws 30 samples at tt only. The same day,
``signoff sim signoff/pga.toml offset --corner tt --schematic`` gave 3.25 mV
at 3 sigma about the mean from those 30 samples.

Gain steps at ss_cold
---------------------

The gain at both band edges and the ladder's ratio error were taken at
ss_cold for every step on 2026-12-22. The schematic columns come from
``signoff sim signoff/pga.toml gain --corner ss_cold --schematic``, run while
pga_core still carried its estimated wire loads. The extracted columns come
from ``signoff sim signoff/pga.toml gain --corner ss_cold`` with the drawn
core, whose Magic extraction replaces the schematic of pga_core. Every figure
is in dB.

.. list-table::
   :header-rows: 1

   * - Code
     - Step
     - 138 kHz, schematic
     - 138 kHz, extracted
     - 1.104 MHz, schematic
     - 1.104 MHz, extracted
     - ratio_err_db, schematic
     - ratio_err_db, extracted
   * - 0
     - 0
     - -0.021
     - -0.021
     - -0.025
     - -0.026
     - -0.014
     - -0.014
   * - 1
     - 10
     - 10.090
     - 10.090
     - 10.081
     - 10.080
     - 0.099
     - 0.099
   * - 2
     - 20
     - 19.927
     - 19.927
     - 19.868
     - 19.863
     - -0.056
     - -0.056
   * - 3
     - 30
     - 30.027
     - 30.027
     - 29.498
     - 29.478
     - 0.077
     - 0.077

The gain bench prints the gain at 138 kHz as gain_db and the gain at
1.104 MHz as gain_high_db. ratio_err_db is taken from the summing node, so it
holds the ladder's ratio against its design value and leaves out the
op-amp's finite loop gain. The extraction moves no figure at 138 kHz by more
than 0.001 dB. At 1.104 MHz the 30 dB step falls 0.02 dB further, to 0.549 dB
below its 138 kHz value, which still meets the 1 dB limit of the
flatness_30db stretch row.

Drawn core against the schematic
--------------------------------

Each corner was run on 2026-12-22 twice with the same commands, once with
``--schematic`` on the schematic that still carried the estimated wire loads
of pga_core, and once with the drawn core extracted:
``signoff sim signoff/pga.toml gain --corner C`` for the gain rows and
``signoff sim signoff/pga_core.toml core_loop --corner C`` for the phase
margin at the 0 dB step. The gain error is the worst step's at 138 kHz and
the flatness the worst of the 0, 10 and 20 dB steps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, schematic
     - tt, extracted
     - ss_cold, schematic
     - ss_cold, extracted
     - ff_hot, schematic
     - ff_hot, extracted
   * - Gain error at 138 kHz (dB)
     - 0.095
     - 0.095
     - 0.090
     - 0.090
     - 0.121
     - 0.121
   * - Flatness, 0 to 20 dB steps (dB)
     - 0.041
     - 0.045
     - 0.059
     - 0.063
     - 0.027
     - 0.030
   * - Flatness, 30 dB step (dB)
     - 0.386
     - 0.402
     - 0.529
     - 0.549
     - 0.273
     - 0.287
   * - Phase margin, 0 dB step (deg)
     - 75.5
     - 78.3
     - 78.9
     - 81.7
     - 70.4
     - 73.3

No gain or flatness figure moves by more than 0.02 dB. The phase margin
rises by 2.8 to 2.9 degrees at every corner, which is more than the
estimated wire loads alone explain (the bare schematic without them reads
77.3, 80.9 and 72.0 degrees). To split the move, the extracted netlist of
the tt run was simulated again with its capacitors removed, and it read
83.1 degrees. The extracted devices, one device a finger with the junction
areas that Magic measured, therefore carry about 6 degrees more margin than
the schematic's multi-finger devices with the junction areas that the kit
computes from w and ng. The extracted capacitance (34 fF on SUM and 123 fF
on the second-stage gate, 870 fF in all) takes 4.8 degrees of it back. The
device difference was not traced further. Every row that involves pga_core
is judged on the extraction, so the higher margin is the one signed off.
