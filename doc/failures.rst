Design failures
===============

Each failure met while the blocks were designed, with its cause and fix.
They are kept so that the same mistake is not made twice.

Op-amp and gain stage
---------------------

Too little gain and second-stage gm
   The first cut gave 65.6 dB of DC gain and 4.9 mS of second-stage gm at
   ss_cold with 0.6 times the typical bias. The L = 1 um mirror's output
   conductance and a second-stage device in strong inversion were the
   causes. The mirror went to L = 2 um and the second-stage device to
   360/1 um (gm/ID 8).

Systematic offset from a shrunk mirror
   Shrinking the mirror pushed the systematic offset to -0.9 to -1.6 mV,
   because the mirror and the second-stage gate ran at different VGS. The
   mirror's current per W/L now equals the second stage's, so the two track,
   and the systematic offset is under 0.1 mV at every corner.

Phase margin of 56 degrees at ff_hot
   The larger mirror and input pair put the mirror pole near 150 MHz and the
   summing-node pole near 100 MHz. The nulling resistor was raised from about
   370 to 720 ohm, which puts its left-half-plane zero near 100 MHz, and Cc to
   3.3 pF. The margin is now 70 degrees or more.

GBW overstated by the open-loop unity-gain frequency
   Once the nulling zero was in, the unity-gain frequency read 68 MHz where
   the gain-bandwidth product was 57 MHz. The sizing script now takes GBW as
   the gain times the frequency at 1 MHz.

Operating point lost at ss_cold
   Whole-PGA operating points at ss_cold fell back to a transient operating
   point. The rppd model clamps at extreme voltages during Newton iterations,
   and nodes reached only through the ladder went singular. One such run
   printed a gain error of 0.132 dB where the true figure was 0.073 dB.
   A .nodeset was not reliable. ``rshunt=1e12`` in the simulator options
   fixed it and moves no figure by more than 1e-5 dB.

Decoder and inverter
--------------------

Size comments read as devices
   Size comments written after ``*`` in the middle of a line are not
   comments to ngspice. They were changed to ``$`` before any simulation.

Short make-before-break overlap
   With turn-off devices of L = 2 to 4 um, the overlap was only 1.4 to 2.7 ns
   on the double-bit changes (01 to 10, 11 to 00), where the new switch
   waits for the slow input pull-up. The NAND pull-ups and driver pull-downs
   were lengthened to 0.3/8 um, which gives at least 8.2 ns.

Low input threshold
   A 1/0.45 um input NMOS put the input threshold at 0.65 to 0.80 V, barely
   above the NMOS threshold and too low for a 3.3 V CMOS pin. A 0.3/6 um NMOS
   against a stack of two 0.3/4 um PMOS gives 1.21 to 1.30 V and halves the
   leakage.

Inverter loop operating point at ss_cold
   The inverter loop bench failed to converge at ss_cold once the revised
   op-amp and bias were in. A .nodeset at mid-supply on the loop nodes fixed
   it.

Benches
-------

Measures on the difference of two nodes
   ``meas ... v(a,b)`` failed with "no such vector" at some corners. Every
   bench now measures a ``let`` vector of the difference.

Checks on a vector of another plot
   A bias check that read a vector of the operating-point plot after the AC
   or linearized plot had become current voided its run. The checks now name
   the plot (``op1.``) or run before the plot changes.

Layout
------

pSD gaps at the corners of the tap rings
   The first DRC run of the drawn core found eight pSD.b hits (minimum pSD
   space 0.31 um), one at each corner of the two substrate-tap rings. The
   ptap1 strips of a ring end 0.3 um apart, so that their contacts keep their
   spacing, and each PCell's pSD reaches only 0.03 um past its active area,
   which left gaps of 0.24 um. A pSD rectangle along each horizontal strip,
   across the corners, closes them.

Gate area counted as wiring capacitance
   The extraction gives the mirror node n1 and the second-stage gate x
   64 to 67 fF each to VSS, and IBIAS 200 fF to VDD. About half of it is no
   wire: Magic's IHP extraction rules count the poly of every transistor
   gate as poly over substrate or well (0.087 fF/um2), so the mirror's
   400 um2 of gate adds 35 fF to n1 and m6's 360 um2 adds 31 fF to x, on top
   of the model's own gate capacitance. The rest is mostly the Metal2 straps
   across the fingers. It all counts in pga_core.wiring_fF. Shortening the x
   wire and the mirror's drain straps saved 8 fF. The extracted core keeps
   73 degrees of phase margin at ff_hot, so nothing more was changed.

VMID pin
--------

Whole-PGA operating point that did not converge
   The first class-AB buffer, with a 1 uA tail under its 4 uA floating
   control, left dynamic gmin, true gmin and source stepping all failing in
   the gain and loop benches. ngspice fell back to a transient operating
   point before the 600 kohm tap had charged, and VMID read 1.532 V instead
   of 1.65 V. It still failed with a 4 uA tail and converged at 6 and
   10 uA. The pair now runs 5 uA a side with 300 kohm of rppd between its
   sources, which keeps Gm and the Miller capacitor small.

Pair output on a dangling node
   In the first netlist of the new buffer the tap-side drain went to a node
   named stage1 instead of gate_n, and VMID sat at VDD. The wiring was
   fixed.

Drive bench with no value
   The first 150 uA version of benches/vmid_drive.sp read the first run's
   measures after reset, which gave "RHS invalid" and no figure. The bench
   now reads the tran1 vectors by name.

cmim corner scale reversed in the sizing script
   The old sizing script scaled cmim by 0.9 at ss_cold and 1.1 at ff_hot.
   The kit gives 1.1 for wcs and 0.9 for bcs, and sizing/vmid_sizing.py now
   uses that.

Supply benches
   A meas on mag() of a vector failed with "no such vector", because meas
   takes no function, so the magnitude is made a vector with let first.
   The VMID noise deck's .noise failed with "no data saved for Noise
   analysis" while a save line stood in the deck, so it has none. Each
   noise command makes two plots, so the second run's spectrum is noise3,
   not noise2.

Idle current read from the wrong plot
   The first supply meter in benches/pm_vmid.sp echoed a vector made in the
   operating point's plot after the two AC runs, and ngspice stopped with
   "no such variable", which left every pm_vmid row without a figure. The
   bench now reads it back through op1, like its bias check.

Model
-----

A model with the wrong sign
   The first cut of model/rx_pga.va gave OUTP minus OUTN in phase with the
   source, while the gain stage inverts. The model bench compares gains in
   dB, so it agreed within 0.02 dB and could not see the sign. The model now
   inverts, and tests/test_model_va.py checks that the real part of its gain
   is negative.

.noise with nothing to keep
   In the stage and inverter decks of the model bench, .noise ran after a
   ``save`` list that named node voltages only and stopped with "no data
   saved for Noise analysis". .noise now runs ahead of the save list.

The operating point renamed by .noise
   With .noise run first, the later operating point is no longer op1, and
   the bias checks on ``op1.v(...)`` failed. They read the current plot
   right after ``op`` instead.

An ideal load on the stage into VMID
   The model bench first loaded the gain stage with an ideal 10 kohm to VMID
   in place of the inverter. The stage then showed HD2 of -93.4 dBc at
   200 kHz on the 20 dB step, where the same stage inside the whole PGA shows
   -99.0 dBc, and the model read 8 dB more THD than the transistors. With the
   real inverter as its load the stage gives -99.0 dBc, and the model's THD
   comes within 1.6 dB of the whole PGA's.

Distortion fitted at one frequency
   Second- and third-order terms fitted at 200 kHz alone kept the model's
   THD flat across the band, while the transistors' THD on the 20 dB step
   rises from -100 dBc at 200 kHz to -69 dBc at 1.104 MHz. The stage and the
   inverter are now also run at 1.104 MHz, and the model carries a second
   pair of terms on the rate of change of its output, which grows as f^2.

Power-down and wake-up
----------------------

Start-up kick cancelled by the pull-up's gate
   With the start-up's weak pull-up gated off by PD, PD's fall coupled
   through the pull-up's 135 um2 gate as strongly as PDB's rise coupled
   through the 0.3 pF kick capacitor, so kick reached only 0.44 V on EN's
   rise and the bias waited about 4 us for the pull-up's 70 nA. The pull-up
   keeps its gate on VSS and runs in power-down too, where a weak clamp holds
   kick low against it (66 nA of the off current). The bias now settles
   within 0.3 to 0.5 us of EN's rise.

Floating node under a switched pull-up
   A switch in the pull-up's source left a node between two devices that
   were both off at EN's rise. The 450 um channel drove it to -19 V in the
   transient, and the time step collapsed on the decoder's EN stage. The
   switch was removed (see above).

VMID waited on the tap filter
   After EN's rise the tap charges from 0 V through the string, whose 1%
   settling took 19 to 20 us at tt, at the wake-up limit. For about 0.4 us
   after EN rises a divider of two 16 kohm units, switched at both ends,
   now holds the tap at half the supply. VMID then settles within 1.2 to
   3.8 us.

Precharge switches opened one after the other
   The bottom switch of the precharge divider was driven straight from the
   slow fall of the one-shot's NOR, so it opened long after the top one and
   pulled the tap 77 mV low. Both switches are now driven through inverters
   and open on one edge.

Operating point lost through the precharge delay
   With 300 kohm in the one-shot's delay, ngspice's operating point failed
   its gmin and source stepping in the gain, function, decoder and offset
   benches and fell back to a transient one. With 104 kohm and 5 pF (the
   same 0.52 us) every bench converges again.

Floating control half on in power-down
   With the VMID buffer's output gates clamped to their rails, the floating
   class-AB control between them still had its own gates floating, and
   0.4 uA ran from one clamp to the other. Its gates are now clamped too,
   and the off current fell from 0.53 uA to 0.07 uA at tt.

Model's start step too sharp for the operating point
   The model's bias start is a smooth step on its delay timer. With a width
   of 0.002 of the timer's swing, the fitted model's operating point at
   ff_hot on the 20 dB step settled with the bias off (gain -1200 dB), and
   its transient stopped on a time step of 1e-20 s. A width of 0.05 (0.01
   was not enough) converges at every corner, and delays the gain's half
   point by about 5%.

VMID pin with any decoupling
----------------------------

Miller output behind the isolation resistor
   The first cut kept the Miller capacitor on gate_n and added the 121 ohm
   isolation resistor with its dual feedback. The fast loop kept
   82.8 degrees with 10 pF but only 57.9 degrees with 200 pF at tt. With
   the loop opened at DRIVE, the amplifier's own output resistance read 219
   to 265 ohm near crossover (tt and ss_cold), about twice the resistor, so
   the pin's capacitor still made a pole and zero near crossover. Cc now
   enters gate_n through a cascode, which brings that resistance to 72 to
   75 ohm, and the least margin over 10 pF to 100 nF is 80.5 degrees
   (ff_hot, 500 pF).

Miller capacitor on the PMOS gate
   A second Miller capacitor from DRIVE to gate_p raised the least margin
   of the first cut to 64 degrees, but VMID over VDD at 1.104 MHz rose from
   -41.8 to -18.4 dB at tt, past the -22 dB that the supply-rejection rows
   need. The capacitor ties the PMOS gate to DRIVE and no longer to its own
   rail. It was removed.

Cascode in triode at ff_hot
   With a 1/8 um diode setting the cascode's gate, the cascode ran at
   0.05 V of VDS against 0.18 V of saturation voltage at ff_hot, and the
   margin with 500 pF was 67.9 degrees there. A 1/3 um diode puts the
   cascode's source 0.19 to 0.33 V over VSS at every corner, with both the
   cascode and the mirror device saturated, and the margin at ff_hot is now
   80.5 degrees.

Slow loop's break read from 1 Hz
   The buffer's DC gain over the slow string's 36 us puts the first pole
   of the loop opened at FB near 0.3 Hz, so at 1 Hz its phase was already
   -74.5 degrees and the loop measure refused it. Starting only the FB
   sweeps at 10 mHz then wrote the DRIVE figures against the wrong
   frequencies, because ngspice's wrdata writes the scale of the current
   plot. Every sweep of the loop benches now starts at 10 mHz.

Compensation that follows the gain step
---------------------------------------

Unit switches read at the wrong threshold
   In the first cut each tap's NAND read its compensation lines directly.
   The NAND's NMOS turns on near 1 V, while a unit switch conducts only
   once its gate is a threshold above COMP (about 1.8 V), so on a step down
   the unit led its tap by only 0.48 to 0.55 ns (decoder bench, 3 to 2,
   all three corners). Lengthening the gating NMOS to 8 um gave 3 ns of
   lead but cut the make-before-break overlap to 2 ns at ss_cold. The taps
   now read a late copy of each line through an inverter pair whose first
   stage falls weakly, which gives 2.5 to 3.0 ns of lead and costs about
   2.5 ns of overlap.

Hold loops lost the operating point
   Each line was first held on by the taps and lines that needed its unit,
   and each tap waited for its lines, so the decoder held loops through
   its outputs. With the extracted core, pm_core at ss_cold on the 30 dB
   step failed its gmin, source-stepping and transient operating points,
   and at tt on the 20 dB step it fell back to a transient one. The lines
   now hold no state. A unit leaves after its tap because its line falls
   through a pull-down 2.5 times weaker than a tap's into about half the
   load, which leaves at least 16 ns of lag, and every operating point
   converges again.

One code missing from the decoder bench
   The first sequence of 12 code changes left out a G1 pulse, so the bench
   read a 300 ns lag and a lead of -500 ns from edges of the next code. The
   G1 source now follows the sequence.

Supply ripple through the unit switches' gates
   With the units switched, the 0 dB step's supply rejection at 1.104 MHz
   fell from 52.0 to 46.6 dB at tt (psrr bench, extracted core), and at
   138 kHz from 69.8 to 64.8 dB. The three closed unit switches hold their
   gates at VDD, and their channel capacitance couples its ripple into
   COMP. Driving the lines from a quiet source in the same deck gave
   52.1 dB back. The inverter's three fixed units now reach its COMP through
   NMOS held on by VDD and 1.5 times as wide, so its injection cancels the
   core's in OUTP minus OUTN (noise gains 1.5 and 2). The 0 dB step reads
   51.8 to 52.7 dB at 1.104 MHz and 70.0 to 70.1 dB at 138 kHz over the
   corners.

Free plates left floating at low output
   The first plate ties were PMOS alone, gated by each unit's line. Below
   the PMOS threshold (OUT under about 0.8 V) a tie turns off and the
   plate floats. The model bench's DC sweep of the 10 dB stage, which
   drives OUT far past its swing, then stopped at tt on a time step too
   small. Each tie is now a transmission gate, its NMOS half on the line's
   complement, which the decoder brings out as CB2 to CB4. The model bench
   runs again at tt and ss_cold.

NWell notches at the plate ties
   The VDD-well spur over the three plate ties began 0.02 um above the
   bottom of each tie's own NWell, which DRC flagged as NWell and
   ThickGateOx notches (NW.b, TGO.e). The spur now starts 0.4 um lower.

A 1.6 V glitch on every code change
   With the free plates tied to OUT, an idle unit carried no charge while
   the units on COMP carried COMP minus OUT, about -1 V. Adding a unit
   shared that charge and pulled COMP towards OUT; removing one let the
   NMOS half of its tie, on the complement line that rises first, join
   COMP to OUT through the still-closed switch for about 80 ns. Either way
   the output stage pulled OUTP down: with the source quiet, OUTP minus
   OUTN left its rest level by 303 to 1631 mV on the 12 code changes at
   ff_hot and 192 to 903 mV at ss_cold, against 42 to 75 mV before the
   units were switched (code_settle bench, extracted core; it still
   settled within 0.204 us, so the row was met). An idle unit's free
   plate is now held by an NMOS on REP, a replica diode of the second
   stage that carries 20 uA taken out of M7 (M7 keeps 98 of its 100
   units), so REP sits at COMP's DC level and a unit carries the same
   charge on and off. The plate stays near 0.8 to 1 V, and a tie that
   overlaps its switch joins COMP to a node at its own level. With the
   extracted core the largest excursion is now 166 mV at ff_hot (11 to
   00), 113 mV at tt and 77 mV at ss_cold (11 to 01), and the changes
   that add no unit stay at 26 to 73 mV (``signoff sim signoff/pga.toml
   code_settle --corner tt,ss_cold,ff_hot``, and the same figures in the
   whole sign-off run of commit 1a26f07). What is
   left on the changes that add units is the charge that a closing unit
   switch draws from COMP. The new row code_glitch holds the largest
   excursion to 240 mV, a tenth of the 2.4 Vpp full scale, and the planted
   fault code_glitch_ties_on_out wires the ties back to OUT in the layout
   and must fail it (1631 mV at ff_hot on a patched copy).

Slower unit lines made the glitch worse
   To spread the closing switch's charge, the lines' pull-up was weakened
   from 4/0.45 um to 0.3/2 um and then 0.3/6 um. The first cut the
   largest excursion at ff_hot from 166 to 133 mV. The second raised it to
   1766 mV (3 to 2 at ff_hot, 940 mV at tt), while comp_order read a lead
   of 7 to 24 ns: the taps read each line at an inverter's threshold,
   where a slowly rising switch still has several kohm, so the tap moved
   before its unit had closed and the loop rang. Lengthening the taps'
   delay instead (0.3/30 um in place of 0.3/10 um on the late copies' pull
   down) left the excursion at 172 mV, so what remains is injected charge
   and not order. The lines keep their fast rise.

Model bench with a planted fault at ss_cold
   In the whole sign-off run of commit 1a26f07 the planted fault
   inverter_feedback_unit_missing went uncaught: at ss_cold the model
   bench's overload run with VMID's current limit freed to 1 A found no
   operating point (VMID at -4e14 V, time step too small at the first
   point), so the bench gave no value at all. The freed limit is now
   100 mA, twenty times the fitted one. With the fault applied to a copy,
   ``signoff sim signoff/pga.toml model --corner ss_cold`` then ran and
   read model_gain_error 1.23 dB against 0.5 dB allowed, and the whole
   sign-off run of commit 26dc4c8 caught the fault (1.23 to 1.28 dB over
   the corners).

Supply plot without the EN pin
   benches/plot_supply_sweep.sp places rx_pga with its own VSS node and so
   does not use the harness. It kept the pin list from before EN was
   added, so ``make plots`` stopped at the supply plot with too few
   parameters for rx_pga. The deck now drives EN through 1 kohm as the
   harness does.

Drawn decoder
-------------

Devices longer than the kit's PCell
   The pins' pull-downs were 0.3/80 um and the compensation lines'
   pull-downs 0.3/20 um, while the kit's nmosHV PCell is specified up to
   10 um long. Each became a series stack of equal 10 um devices on one
   gate, eight and two, in the schematic and the layout alike. On the
   schematic the compensation order at ss_cold went from 2.49 to 2.50 ns
   and the least overlap from 5.50 to 5.58 ns. The open-pin, off-current
   and settling rows at tt stayed well inside their limits.

Literal tracks side by side
   With the channel's tracks 0.5 um apart, g1_bar and g2_bar ran next to
   each other over the whole block, and the extraction put 31 fF between
   them and 75 fF on g1_bar in all, where the schematic had estimated
   10 fF. The tracks are now 1 um apart, which leaves 42 fF on g1_bar.

Decoder bench bound to the print step
   The decoder bench gave tran only a print step of 0.2 ns, which ngspice
   also takes as the largest time step, so the quiet microseconds between
   code changes cost as many points as the edges. A bound of 5 ns cut the
   bench's CPU from 162 to 39 s at tt and to 38 s at ss_cold, and moved no
   figure by more than 0.02 ns.

Planted fault without a value on the drawn decoder
   The first redrawn comp_order_reversed fault made each line's weak
   pull-up two 0.3/10 um PMOS in series. On the extraction, ngspice
   stopped with a time step too small 14 ns after the code change from
   11 to 01, with the step bounded at 1, 2 or 5 ns, so the row would have
   had no value. One 0.3/10 um PMOS rises weakly enough, and the run then
   reads a compensation order of -35 ns at tt.

Drawn VMID block
----------------

Cf too large for one MIM device
   The VMID buffer's Cf was one cmim of 115 by 115 um, 13,225 um2 and
   20 pF, where the kit's rule MIM.g allows 5,625 um2 a device and its
   PCell 8 pF. It is now four parallel units of 57.5 um, the same plate
   area, in a 2 by 2 array. On the schematic pm_vmid_any moved from 82.25
   to 82.32 deg at tt (83.20 to 83.24 at ss_cold, 80.47 to 80.55 at
   ff_hot), and pm_vmid, vmid_drive, psrr and wake kept their figures at
   tt within 0.06 deg, 0.001 mV, 0.001 dB and 0.001 us.

Output PMOS fingers wider than the PCell's
   xmp_out had 18 fingers of 17 um, over the 10 um that the kit's MOS
   PCell takes. It has 34 fingers of 9 um now, as xmn_out has, drawn in
   two halves about its replica xmp_ab_top. The block's idle current rose
   from 235.0 to 236.0 uA at tt with the new finger count.

Output PMOS well too far from its ties
   With xmp_out drawn as one device of 30 um and well taps only at the
   row's ends, KLayout's deck reported LU.a (P+ active more than 20 um
   from an n-well tie) in its middle. A tap between the halves, beside
   the replica, clears it.

Drawn bias
----------

Metal3 notches beside a short column
   On the PMOS pair, pbias climbs from the gate bar to its Metal4 track
   only 0.54 um below. The 0.3 um Metal3 column between the two 0.4 um
   via pads left notches of 0.05 um on both sides, and DRC flagged them
   (M3.b). Every Metal3 column is now as wide as the via pads it joins.
