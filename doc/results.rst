Results of runs outside CI
==========================

These runs take longer than CI allows or are run once before the corners are
closed. Each section names the command that made its figures and says
whether pga_core was simulated from its schematic or from the extraction of
its layout. Up to the section on the drawn blocks, the inverter, the VMID
buffer, the bias and the decoder are schematic.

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

Crossings after the band-linearity and VMID work
------------------------------------------------

``make crossings`` was run again on 2026-12-24 on the circuits of commit
1a26f07 (the compensation units on COMP held on REP when idle, and the
VMID buffer with its isolation resistor), with the extracted core. It now
also runs pm_vmid_any and thd_550k, and pm_core's run carries the rows
pm_core_steps on the 10, 20 and 30 dB steps. Every figure met its row. The
log is build/crossings.log, which is not committed.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Row
     - ss, 125 C, 3.0 V, wcs passives
     - ff, 125 C, 3.0 V, bcs passives
     - ff, -40 C, 3.0 V, bcs passives
     - ss, -40 C, 3.0 V, bcs passives
     - ff, 125 C, 3.6 V, wcs passives
   * - gain_138k (dB)
     - 0.091
     - 0.122
     - 0.124
     - 0.124
     - 0.091
   * - flatness, 0 to 20 dB (dB)
     - 0.021
     - 0.008
     - 0.006
     - 0.007
     - 0.019
   * - flatness_30db, stretch (dB)
     - 0.045
     - 0.017
     - 0.014
     - 0.014
     - 0.040
   * - pm_gain_stage and core_pm_0db (deg)
     - 82.0
     - 74.0
     - 74.0
     - 75.0
     - 81.7
   * - pm_core_steps, worst of 10, 20 and 30 dB (deg)
     - 78.7
     - 72.2
     - 71.7
     - 72.7
     - 78.2
   * - comp_order (ns)
     - 4.12
     - 3.57
     - 2.10
     - 2.47
     - 3.06
   * - decoder_onehot
     - 4
     - 4
     - 4
     - 4
     - 4
   * - thd_550k, worst step (dBc)
     - -81.4
     - -89.0
     - -87.4
     - -87.1
     - -82.7
   * - pm_inverter (deg)
     - 84.2
     - 77.3
     - 77.0
     - 78.4
     - 83.4
   * - pm_vmid_buffer, 10 pF (deg)
     - 100.7
     - 99.3
     - 99.8
     - 99.7
     - 100.8
   * - pm_vmid_100p (deg)
     - 93.2
     - 88.3
     - 88.0
     - 88.1
     - 93.4
   * - pm_vmid_1n (deg)
     - 84.0
     - 82.6
     - 84.0
     - 83.8
     - 84.9
   * - pm_vmid_any, 10 pF to 100 nF (deg)
     - 82.6
     - 79.6
     - 80.7
     - 80.6
     - 83.3
   * - vmid_current (uA)
     - 248
     - 330
     - 212
     - 207
     - 277
   * - vmid_drive_50ua (mV)
     - 6.82
     - 5.76
     - 5.73
     - 5.73
     - 6.82
   * - vmid_drive_150ua
     - 3.00
     - 3.00
     - 3.00
     - 3.00
     - 3.00
   * - startup (us)
     - 0
     - 0
     - 0
     - 0
     - 0.55

The gain stage's least margin on the switched steps falls on the 10 dB
step with ff transistors at -40 C and 3.0 V (71.7 degrees), and the
compensation order's least lead there too (2.10 ns). Of the crossings, THD at 550 kHz is
worst on the 30 dB step with ss transistors and wcs passives at 125 C
(-81.4 dBc), better than at ss_cold (-78.8 dBc in CI). The VMID buffer's
least margin over 10 pF to 100 nF stays at or above 79.6 degrees.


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


VMID pin and supply rejection
-----------------------------

The VMID buffer was redesigned as a two-stage amplifier with a class-AB
push-pull output behind a 2.4 Mohm divider with a 36 kHz tap filter. The
cases of the design review were run again on 2026-12-23 with the circuits
of commit cd5d46e and the extracted core, beside the figures that the review took on commit
096ebb5 with the old class-A buffer (design review, findings 17 to 23).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Case
     - tt, 096ebb5 / cd5d46e
     - ss_cold, 096ebb5 / cd5d46e
     - ff_hot, 096ebb5 / cd5d46e
   * - VMID loop, 100 pF on the pin (deg)
     - 35.8 / 86.8
     - 37.1 / 86.8
     - 33.9 / 86.5
   * - THD, 0 dB step, 200 kHz, 2.0 Vpp (dBc)
     - not run / -95.6
     - -90.1 / -93.1
     - not run / not run
   * - THD, 0 dB step, 200 kHz, 2.4 Vpp (dBc)
     - -91.5 / -93.9
     - -56.9 / -91.3
     - not run / not run
   * - THD, 0 dB step, 200 kHz, 3.0 Vpp (dBc)
     - -57.0 / -91.7
     - not run / -89.1
     - not run / not run
   * - VDD ripple rejection at 138 kHz, input-referred, worst step (dB)
     - 59.0 / 69.8
     - 57.7 / 69.9
     - not run / 69.8
   * - VDD ripple rejection at 1.104 MHz, input-referred, worst step (dB)
     - 45.8 / 52.0
     - 45.7 / 51.6
     - not run / 52.5

The cd5d46e figures come from ``signoff sim signoff/pga.toml pm_vmid
--corner tt,ss_cold,ff_hot`` (its 100 pF run, on commit 3fb473f, whose
circuits are those of cd5d46e and whose pm_vmid bench adds a supply meter),
``signoff sim signoff/pga.toml thd --corner tt,ss_cold --at code=0 --at
output_vpp=2.0,2.4,3.0`` and ``signoff sim signoff/pga.toml psrr --corner
tt,ss_cold,ff_hot`` (on commit 3fb473f). The 0 dB step is the worst step of the rejection at
every corner. The old buffer's class-A source ran out at 76 uA at ss_cold,
and the new one reaches no limit at 150 uA, so THD at 3.0 Vpp stays near
-90 dBc. VMID over VDD was -10 to -12 dB at 1.104 MHz with the old 800 kHz
tap filter, and is now -19.3 dB at 138 kHz and -29.3 dB at 1.104 MHz at tt
(-21.3 and -29.1 dB at ss_cold). The ladder's centroids and the decoder's
count are in the design review (findings 22 and 23).

The same benches were run at the crossings of the specified ranges on the
same commit, as in the crossings section above, with the VMID rows and the
supply rejection only. The other columns of that section were not run again
after the buffer changed.

.. list-table::
   :header-rows: 1

   * - Crossing
     - pm_vmid_buffer, 10 pF (deg)
     - pm_vmid_100p (deg)
     - pm_vmid_1n (deg)
     - vmid_drive_50ua (mV)
     - vmid_drive_150ua
     - psrr_138k (dB)
     - psrr_1m (dB)
   * - ss, 125 C, 3.0 V, wcs passives
     - 89.5
     - 87.0
     - 66.9
     - 6.73
     - 3.03
     - 69.7
     - 51.2
   * - ff, 125 C, 3.0 V, bcs passives
     - 89.4
     - 86.2
     - 63.2
     - 4.31
     - 3.04
     - 69.7
     - 52.4
   * - ff, -40 C, 3.0 V, bcs passives
     - 89.4
     - 86.0
     - 61.6
     - 4.28
     - 3.01
     - 70.0
     - 52.7
   * - ss, -40 C, 3.0 V, bcs passives
     - 89.4
     - 85.8
     - 60.4
     - 4.48
     - 3.00
     - 70.3
     - 53.3
   * - ff, 125 C, 3.6 V, wcs passives
     - 89.5
     - 87.3
     - 69.1
     - 6.00
     - 3.04
     - 69.4
     - 50.7

Every figure met its row. The rejection at 1.104 MHz keeps only 0.7 dB of
margin with ff transistors and wcs passives at 125 C and 3.6 V, where the
0 dB step is worst. At 1 nF the margin is least with ss transistors and bcs
passives at -40 C.

The same pm_vmid run meters the block's idle current, divider and
reference branch included: 233 uA at tt, 156 uA at ss_cold and 360 uA at
ff_hot, against 0.5 mA allowed (row vmid_current). The output stage idles at
90 times the 2 uA of its class-AB stacks, set by a translinear loop, and
those stacks take their current from the bias, so the block's current
follows the bias over the corners. The split of the spread between the
bias and the loop's matching was not measured.

A decoupling capacitor of 100 nF on VMID left that buffer 37.1 degrees at
tt, 36.1 at ss_cold and 44.8 at ff_hot (``signoff sim signoff/pga.toml
pm_vmid --corner tt,ss_cold,ff_hot --at cpin=100n`` on the circuits of
cd5d46e). The buffer was then given an isolation resistor with dual
feedback, and row pm_vmid_any now holds the least margin over 10 pF to
100 nF (see the section on the band-linearity and VMID work below).

Band linearity and VMID decoupling
----------------------------------

These runs are on the circuits of commit 1a26f07: the gain stage with
four, three, two and one compensation units on the 0, 10, 20 and 30 dB
steps, idle units held on the replica REP, and the VMID buffer with its
121 ohm isolation resistor and dual feedback. pga_core is extracted in
every run.

THD at 1 Vpp differential output and 550 kHz (dBc), from the whole
sign-off run of commit 1a26f07 inside CI (10 pF on VMID, row thd_550k)
and from ``signoff sim signoff/pga.toml thd_550k --corner
tt,ss_cold,ff_hot --at cpin=100n`` (100 nF on VMID):

::

    Corner    VMID      0 dB      10 dB     20 dB     30 dB
    tt        10 pF     -94.8     -96.4     -88.6     -84.0
    ss_cold   10 pF     -91.7     -91.8     -84.0     -78.8
    ff_hot    10 pF     -98.3    -102.8     -95.7     -91.9
    tt        100 nF    -94.7     -97.2     -89.1     -84.4
    ss_cold   100 nF    -91.9     -92.6     -84.4     -79.1
    ff_hot    100 nF    -97.8    -103.4     -96.3     -92.6

With 100 nF on VMID every figure is within 0.8 dB of that with 10 pF, so
the pin's motion no longer sets the distortion at 550 kHz.

Before the compensation followed the step, the extracted core read -85.2,
-74.4 and -64.3 dBc on the 10, 20 and 30 dB steps at ss_cold with 10 pF
(doc/design_review.rst, findings 29 and 30). THD against frequency on
every step at tt and ss_cold is plotted in doc/thd_frequency.png (``make
plots``); at 1.104 MHz the 30 dB step reads -69.7 dBc at tt and -65.7 dBc
at ss_cold.

The model's THD at 550 kHz, from the model bench of the same CI run, is
given beside the transistors' (dBc). The model is lower than the
transistors on every step and corner: by 0.6 to 2.5 dB on the 20 and
30 dB steps, and by 2.3 to 13.5 dB on the 0 and 10 dB steps, whose
harmonics lie near -100 dBc.

::

    Corner    0 dB             10 dB            20 dB            30 dB
              pga    model     pga    model     pga    model     pga    model
    tt        -94.8  -102.7    -96.4  -99.0     -88.6  -91.1     -84.0  -85.3
    ss_cold   -91.7  -100.7    -91.8  -94.1     -84.0  -84.6     -78.8  -80.7
    ff_hot    -98.3  -106.0   -102.8  -116.3    -95.7  -97.3     -91.9  -94.2

With the source quiet, the code_settle bench of the same run reads the
excursion of OUTP minus OUTN from its new rest level on each of the 12
code changes (mV):

::

    Corner    0-1   1-2   2-3   3-0    0-2   2-1    1-3   3-2    2-0    0-3   3-1    1-0
    tt        45.3  48.6  34.9  112.6  31.4   91.7  31.1   99.9  85.5   56.3  113.2  67.5
    ss_cold   35.6  37.4  26.1   74.9  30.3   64.2  34.5   70.0  60.2   49.5   76.9  50.2
    ff_hot    56.4  62.9  47.0  166.3  39.4  127.4  32.8  139.7  122.9  73.1  160.4  88.9

The changes that lower the gain add compensation units and move most.
With idle units tied to OUT instead of REP (the circuits of commit
dfefc95), the same bench read 303 to 1631 mV at ff_hot (doc/failures.rst).

Model against the transistors
-----------------------------

The model bench fits the Verilog-A model at each corner from the blocks
simulated apart and compares it with a separate run of the whole rx_pga.
The figures below are from ``signoff sim signoff/pga.toml model --corner C``
at tt, ss_cold and ff_hot on commit cd5d46e on 2026-12-23, with the
extracted core. The rows model_agreement, model_gain_error and
model_overload gate CI; the other comparisons are recorded here and gate
nothing. The transistor noise and THD figures are from ``signoff sim
signoff/pga.toml noise --corner tt,ss_cold,ff_hot`` and ``signoff sim
signoff/pga.toml thd --corner tt,ss_cold,ff_hot --at code=2`` on the same
day, with the circuits and benches of cd5d46e.

Gain at 138 kHz (dB), whole PGA against the model:

========  ==============  ==============  ==============  ==============  =========
Corner    0 dB            10 dB           20 dB           30 dB           agree_db
========  ==============  ==============  ==============  ==============  =========
tt        -0.026 / -0.026 10.081 / 10.081 19.905 / 19.906 29.967 / 29.969  0.0021
ss_cold   -0.021 / -0.020 10.090 / 10.091 19.927 / 19.928 30.027 / 30.030  0.0022
ff_hot    -0.033 / -0.033 10.069 / 10.069 19.879 / 19.880 29.896 / 29.899  0.0022
========  ==============  ==============  ==============  ==============  =========

Gain at 1.104 MHz (dB), whole PGA against the model. The model's one pole
is fitted over the band, so it reads the 30 dB step's band edge 0.07 to
0.10 dB low:

========  ==============  ==============  ==============  ==============
Corner    0 dB            10 dB           20 dB           30 dB
========  ==============  ==============  ==============  ==============
tt        -0.031 / -0.035 10.071 / 10.065 19.853 / 19.842 29.543 / 29.457
ss_cold   -0.027 / -0.032 10.076 / 10.070 19.853 / 19.841 29.449 / 29.351
ff_hot    -0.035 / -0.039 10.064 / 10.058 19.844 / 19.834 29.595 / 29.520
========  ==============  ==============  ==============  ==============

Input-referred noise at 500 kHz on the 30 dB step and THD at 1 Vpp
differential output on the 20 dB step, transistors against the model:

========  ===================  ===================  =====================
Corner    Noise (nV/rtHz)      THD 200 kHz (dBc)    THD 1.104 MHz (dBc)
========  ===================  ===================  =====================
tt        9.45 / 9.21          -98.1 / -99.7        -68.8 / -66.7
ss_cold   8.52 / 8.30          -92.8 / -93.8        not run / -63.0
ff_hot    10.74 / 10.48        -105.3 / -110.8      not run / -71.3
========  ===================  ===================  =====================

The transistor THD at 1.104 MHz comes from ``make plots``
(``signoff sim doc/plots.toml plot_thd_sweep --corner tt``), which runs at tt
only, and was not run again after the VMID buffer changed. The model's noise
is 2.5% low because its white and flicker terms are fitted from 1 kHz to
1 MHz. Its THD is within 2.1 dB of the transistors' at tt and ss_cold. At
ff_hot it reads 5.5 dB less, where both lie more than 100 dB down.

Input-referred rejection of VDD ripple (dB), whole PGA against the model,
from the same model bench runs:

========  ============  ============  ============  ============
Corner    0 dB          10 dB         20 dB         30 dB
========  ============  ============  ============  ============
138 kHz
tt        69.8 / 68.5   72.3 / 70.8   72.6 / 71.8   71.9 / 71.8
ss_cold   69.9 / 68.3   72.7 / 70.8   73.2 / 72.0   72.4 / 71.9
ff_hot    69.8 / 68.8   71.9 / 70.9   72.0 / 71.8   71.4 / 71.7
1.104 MHz
tt        52.0 / 52.6   55.8 / 57.1   61.9 / 62.6   68.4 / 62.7
ss_cold   51.6 / 52.2   55.4 / 56.7   61.6 / 61.8   68.1 / 61.1
ff_hot    52.5 / 53.0   56.3 / 57.6   62.4 / 63.5   69.0 / 64.2
========  ============  ============  ============  ============

The model is within 2 dB of the transistors on every step at 138 kHz and
on the 0 to 20 dB steps at 1.104 MHz. On the 30 dB step at 1.104 MHz it
reads 4.8 to 7.0 dB less rejection than the transistors, so a system
simulation on the model errs to the safe side there.

Overload on the 0 dB step, where THD at 200 kHz crosses -40 dBc (Vpp
differential), transistors against the model, with THD of the model at its
own crossing level when each limit is taken away in turn:

========  ===============  =====  ===========  ============  ============
Corner    Level            Ratio  Without      Without VMID  Without S4
                                  swing (dBc)  current (dBc) junction (dBc)
========  ===============  =====  ===========  ============  ============
tt        4.735 / 4.748    1.003  -40.0        -40.0         -93.3
ss_cold   4.597 / 4.609    1.002  -40.0        -40.0         -90.7
ff_hot    4.808 / 4.829    1.004  -40.0        -40.0         -87.3
========  ===============  =====  ===========  ============  ============

Taking away the S4 junction alone removes the distortion, so the junction
sets the level at every corner, as the bench prints. The class-AB buffer's
current limits lie beyond the 5 mA that the model bench sweeps, and the
model holds them at 5 mA, as the bench's note says. The transistors' level
is bisected in six transients between 0.75 and 1.25 times the model's.

With the planted fault inverter_feedback_unit_missing applied to a copy of
commit cd5d46e, ``signoff sim signoff/pga.toml model --corner tt`` gave
gain_err_db = 1.2536 dB (row model_gain_error fails), agree_db = 0.0021 dB
and overload_ratio = 1.00285. The model follows the circuit into the fault,
and its own gain error shows it.

Long spectra on the model
-------------------------

``make spectra`` (model/spectra.py) fits the model at every corner with
``signoff sim signoff/pga.toml model --corner C --out build/spectra/model_C``
and runs it in ngspice on the bench harness: the 100 ohm source referenced
to VMID, and 2 pF with 10 kohm on each output. The figures below are from
one run of ``make spectra`` on commit cd5d46e on 2026-12-23, which took
821 s on two workers, the three model benches included. Every figure is printed as ``name = value`` and kept
in build/spectra/figures.txt.

The multitone holds 244 tones on the 4.3125 kHz grid from 34.5 kHz (bin 8)
to 1.104 MHz (bin 256), with random phases from seed 4312. Bins 16, 64, 128,
192 and 240 are left empty for the missing-tone power ratio (MTPR), which is
the mean power of an empty bin's two loaded neighbours over the power in the
bin. The tones are set through the inverse of the model's linear response,
so the output tones are equal and the differential output peaks at 1 Vpp.
The record is two DMT symbols of 8192 samples at 35.328 MHz after 1024
samples of settling, read at the PWL points and transformed with a
rectangular window. The model's input noise is added by a second PWL source
in series with the source, drawn from seed 1104 plus the code, with the
density white plus flicker over f of the fit. These runs use reltol=1e-6,
because harmonics 90 dB down are lost in the solver's error at the benches'
reltol=1e-4.

The worst corner of the model's parameters is the one with the highest THD
at 1 Vpp and 1.104 MHz on the 20 dB step, in closed form from its terms:
-66.46 dBc at tt, -62.85 dBc at ss_cold and -71.04 dBc at ff_hot. The
spectra are run at tt and ss_cold.

Worst MTPR of each step with noise (dB), and the noise floor in a bin
relative to a tone (dBc):

========  =======  =======  =======  =======  ===========================
Corner    0 dB     10 dB    20 dB    30 dB    Noise floor, 30 dB step
========  =======  =======  =======  =======  ===========================
tt        66.3     63.7     58.4     50.2     -53.8
ss_cold   67.2     64.7     59.0     51.1     -54.7
========  =======  =======  =======  =======  ===========================

The MTPR is set by the noise on every step. With the noise source left out,
the worst empty bin lies 73.0 dB (tt) and 70.2 dB (ss_cold) below the tones,
both on the 30 dB step, where the model's distortion near the band edge
fills it. Each empty bin holds one draw of the noise, so a single bin can
sit a few dB off the floor.

THD at 1 Vpp differential output on the model against frequency, tt (dBc):

======  ========  =========  =========  =========  =========  ==========
Step    34.5 kHz  103.5 kHz  207 kHz    414 kHz    552 kHz    1.104 MHz
======  ========  =========  =========  =========  =========  ==========
0 dB    -110.5    -110.3     -109.5     -106.4     -104.0     -95.4
10 dB   -115.0    -118.8     -110.6     -96.0      -90.7      -78.3
20 dB   -105.5    -113.1     -98.7      -84.1      -78.8      -66.4
30 dB   -101.4    -104.5     -87.8      -74.5      -69.3      -57.2
======  ========  =========  =========  =========  =========  ==========

At ss_cold the 30 dB step reaches -54.0 dBc at 1.104 MHz. The transistors'
THD against frequency at tt is in doc/thd_frequency.png (-59.2 dBc at
1.104 MHz on the 30 dB step, -68.8 dBc on the 20 dB step). At the band edge
the model reads the 0 dB step 8.7 dB better than the transistors (-95.4
against -86.7 dBc) and the 10 dB step 4.8 dB worse (-78.3 against
-83.1 dBc). The fits of those steps rest on harmonics near -100 dBc at
200 kHz, close to what the benches' tolerance resolves. This was not traced
further.

A 200 kHz tone was swept from 2% to 140% of the clipping level on each step.
The 0 dB step clips at 4.69 Vpp differential at tt and 4.55 Vpp at ss_cold,
where tap T4 brings switch S4's junction into conduction, and its THD
crosses -40 dBc at 4.74 and 4.61 Vpp. The model bench finds the
transistors' crossing at 4.73 and 4.60 Vpp (``signoff sim signoff/pga.toml
model --corner C`` on commit cd5d46e), within 0.3% of the model's. The
other steps clip at the output swing, 6.40 Vpp at tt and 5.84 Vpp at
ss_cold, and cross -40 dBc at 6.51 to 6.52 and 5.94 to 5.95 Vpp. The
crossing lies above the clipping level because the fundamental keeps
growing while the peaks are cut. Before the model carried the S4 junction
and VMID's current limit, this record read 6.33 Vpp at tt and 5.75 Vpp at
ss_cold for the 0 dB step as well, 34% and 25% above the transistors.

On the same multitone record at tt on the 20 dB step, 20 us of the
transistor PGA (extracted core) took 13.2 s of CPU, 658 ms a simulated
microsecond, and the model took 7.7 ms a microsecond on the same window and
10.7 ms on the whole 492.8 us record, 85 and 62 times faster. Over 5 to
20 us the transistors' output against the model's has a slope of 1.00 and
a remainder 51.5 dB down.

Drawn blocks
------------

Every block is drawn by its own script under layout/, and each has a
configuration of kind analog of its own name. The figures below come from
``signoff run -j 2`` of each block's configuration and from ``signoff sim``
of single benches at the corners named, run on 2026-12-24 on the branches
where each block was drawn, before they were merged. The schematic column is
the same bench with ``--schematic`` or the whole PGA's bench before the block
was drawn.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 58

   * - Block
     - Area (um2)
     - Wiring (fF)
     - Own row, schematic against extracted (tt / ss_cold / ff_hot)
   * - pga_core
     - 14,289
     - 948
     - core_pm_0db 79.01 / 82.29 / 74.22 deg before the op-amp became a cell
       of its own, 79.03 / 82.31 / 74.24 after. The flattened core is the
       same on every layer and its extraction the same byte for byte; the
       0.02 deg come from the inverter's wire loads in the neighbour
       schematic.
   * - pga_inverter
     - 14,942
     - 800
     - inverter_pm 82.48 / 85.34 / 78.33 deg on the schematic without wire
       loads, 84.58 / 87.20 / 80.75 extracted.
   * - pga_vmid
     - 76,086
     - 2,010
     - vmid_pm 82.63 / 83.60 / 80.82 deg on the schematic, 82.93 / 83.84 /
       81.10 extracted, the least at 500 pF at every corner.
   * - pga_bias
     - 12,510
     - 473
     - bias_startup 0 / 0.0003 / 0.609 us on the schematic, 0.919 / 0.026 /
       0.365 us extracted. At tt the extracted bias ends the ramp 0.4 % high
       (10.07 against 10.03 uA), so it enters its 1 % band when the ramp
       stops.
   * - pga_decoder
     - 6,781
     - 388
     - decoder_order 2.65 / 2.50 / 3.05 ns on the schematic, 3.36 / 3.26 /
       3.80 ns extracted; the tap overlap 7.33 / 5.58 / 10.71 ns against
       8.99 / 6.87 / 13.17 ns.

The whole PGA's rows that each block moves, at tt unless named, with the
block's layout key added to signoff/pga.toml:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Row
     - Before
     - Drawn
     - Block
   * - pm_inverter
     - 81.42 deg
     - 84.58 deg
     - pga_inverter
   * - psrr_1m, 0 dB step, tt / ss_cold / ff_hot
     - 54.19 / 54.12 / 54.38 dB
     - 53.24 / 53.16 / 53.39 dB
     - pga_inverter; the extraction puts about 6 fF between the unit
       switches' VDD gate lines and COMP or the plates
   * - code_glitch, ff_hot / tt
     - 166.3 / 113.2 mV
     - 167.6 / 114.5 mV
     - pga_inverter
   * - pm_core_steps
     - 75.95 deg
     - 75.93 deg
     - pga_inverter
   * - pm_vmid_any
     - 82.25 deg
     - 82.93 deg
     - pga_vmid
   * - pm_vmid at 10 pF / 100 pF / 1 nF
     - 100.44 / 91.35 / 84.55 deg
     - 100.37 / 92.01 / 85.00 deg
     - pga_vmid
   * - comp_order, tt / ss_cold / ff_hot
     - 2.65 / 2.50 / 3.05 ns
     - 3.36 / 3.26 / 3.80 ns
     - pga_decoder
   * - tap overlap, tt / ss_cold / ff_hot
     - 7.33 / 5.58 / 10.71 ns
     - 8.93 / 6.83 / 13.13 ns
     - pga_decoder
   * - startup, wake, power
     - 0 us, 7.382 us, 9.3621 mW
     - 0.919 us, 7.387 us, 9.3619 mW
     - pga_bias

The bias's extraction is not in the whole PGA's configuration
(signoff/pending). ``make typical`` on 2026-12-24 with all five extractions
ran every bench at tt. In every bench of the whole PGA that solves an
operating point (all but offset, power, startup and wake, which start from
a supply ramp or EN) it failed Newton, gmin and source stepping and fell
back to ngspice's transient operating point. That point leaves VMID's 36 us sense loop unsettled (VMID
1.6367 V against 1.6461 V), so vmid_drive read 21.4 mV against 10, the
model bench's fit of VMID's current limit gave 6 uA and its wake-up check
failed, and ``make typical`` took 8,039 CPU-s against about 2,900 for the
same benches one at a time with the core alone drawn (the sum of the cost
table below).
Taking either the bias's or the VMID block's extraction out let the
operating point converge (vmid_drive 6.245 mV with the VMID block drawn
and the bias schematic). Options tried on the operating points of the
noise and vmid_drive benches at tt (noopiter, gmin, gminsteps, srcsteps,
abstol with vntol, node sets on the bias and buffer nodes) did not make it
converge in vmid_drive; noopiter alone let the noise bench's converge,
but not those of vmid_drive, psrr and pm_vmid_any at tt and ss_cold.

``make crossings`` was not rerun with the blocks drawn.

Cost of the benches
-------------------

Each bench of signoff/pga.toml was run alone at tt by
``signoff sim -j 2 signoff/pga.toml BENCH --corner tt`` on 2026-12-24, with
the core drawn and the other blocks schematic, while other runs shared the
machine, so read the CPU seconds as ratios. The model bench runs four
workers of its own.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Bench
     - CPU (s)
     - Cut, and the figures before and after
   * - offset (30 samples)
     - 598
     - Average read 15 us after the ramp in place of 40 us: four samples
       moved by at most 0.4 uV.
   * - model
     - 417
     - none
   * - thd (two runs)
     - 280
     - Four periods in place of ten: -99.624 and -90.693 dBc at ss_cold
       before and after.
   * - thd_550k (four runs)
     - 272
     - Five periods in place of ten: -91.689, -91.776, -83.991 and
       -78.834 dBc at ss_cold against -91.689, -91.775, -83.990 and
       -78.833.
   * - pm_vmid_any
     - 191
     - The DRIVE break alone, alter in place of reset: 90 CPU-s, margins
       the same within 0.001 deg at tt and ff_hot. The DC-sense break is
       printed by pm_vmid at 10 pF, 100 pF and 1 nF only.
   * - function
     - 189
     - none
   * - decoder
     - 163
     - Largest time step bounded at 5 ns, where ngspice took the 0.2 ns
       print step: 39 CPU-s, figures within 0.02 ns.
   * - open_pins (two runs)
     - 149
     - none
   * - wake
     - 119
     - none
   * - code_settle
     - 112
     - none
   * - psrr (four runs)
     - 83
     - none
   * - pm_vmid
     - 66
     - none
   * - vmid_drive
     - 64
     - none
   * - off_current
     - 62
     - none
   * - pm_core (four runs)
     - 59
     - none
   * - gain (four runs)
     - 37
     - none
   * - startup, power, noise, pm_inverter
     - 23, 19, 9, 18
     - none

``make deps`` and ``make test`` were run in a clean clone with PATH holding
only /usr/local/sbin, /usr/local/bin, /usr/sbin, /usr/bin, /sbin and /bin, so
that python3 was Debian's 3.13: the virtual environment was made and 265
tests ran, one of which failed on a datasheet table line that was then
added.

