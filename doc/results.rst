Results of runs outside CI
==========================

These runs take longer than CI allows or are run once before the corners are
closed. Each section names the command that made its figures. All figures
come from the schematic with estimated wire loads, since no block is drawn
yet.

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
ss_cold for every step with
``signoff sim signoff/pga.toml gain --corner ss_cold --schematic`` on
2026-12-22. These are schematic figures. The columns for the extracted core
will be added beside them once the core is drawn.

.. list-table::
   :header-rows: 1

   * - Code
     - Step (dB)
     - Gain at 138 kHz (dB)
     - Gain at 1.104 MHz (dB)
     - ratio_err_db (dB)
   * - 0
     - 0
     - -0.021
     - -0.025
     - -0.014
   * - 1
     - 10
     - 10.090
     - 10.081
     - 0.099
   * - 2
     - 20
     - 19.927
     - 19.868
     - -0.056
   * - 3
     - 30
     - 30.027
     - 29.498
     - 0.077

The gain bench prints the gain at 138 kHz as gain_db and the gain at
1.104 MHz as gain_high_db. ratio_err_db is taken from the summing node, so it
holds the ladder's ratio against its design value and leaves out the
op-amp's finite loop gain. At the 30 dB step the gain falls by 0.53 dB at
1.104 MHz, which meets the 1 dB limit of the flatness_30db stretch row.
