rx_pga receive PGA
==================

rx_pga is a receive programmable-gain amplifier, delivered as hard IP on IHP
SG13G2. It takes a single-ended line signal, referenced to its own VMID pin
and driven through 100 ohm, and delivers it as a differential pair with 0,
10, 20 or 30 dB of gain set by a two-bit code. The gain is flat to 1.104 MHz
on a 3.0 to 3.6 V supply over -40 to 125 C.

Design
------

One two-stage Miller op-amp is used twice. The first instance is an
inverting gain stage. Its feedback ladder runs from IN to OUTP and is tapped
at four points (T1 to T4), and the gain code closes exactly one of the
switches S1 to S4, which connect the taps to the op-amp's inverting input
(SUM). The second instance is a unity inverter that mirrors OUTP about VMID
into OUTN, so the differential gain is the stage gain plus 6.02 dB. The
op-amp's Miller capacitor is four equal units. The inverter keeps all four,
and the gain stage runs with four, three, two and one of them on the 0, 10,
20 and 30 dB steps, because a step of higher noise gain needs less
compensation and gains loop gain in the band from it. An idle unit's free
plate is held on REP, a replica of the second stage's gate voltage fed by 2
of the 100 units of the second stage's current source, so idle units carry
the same charge as those on the compensation node and a code change moves
no charge between them. VMID
comes from an rppd divider and its own class-AB buffer. A constant-gm bias sends
10 uA to each amplifier, and a static decoder turns G1 and G2 into the four
switch gates and the three compensation lines. Every transistor is a thick-oxide sg13_hv device, every
resistor is rppd and every capacitor is cmim.

::

              source, 100 ohm, referenced to VMID
    IN   o----+
              |                 pga_core
              +--[ladder: IN - T4 - T3 - T2 - T1 - FB]---+
                    |    |    |    |                     |
                   S4   S3   S2   S1   one closed        |
                    +----+----+----+-- SUM --(-)\        |
                                               amp >--OUT+----------o OUTP
    VMID o--+--------------------------------(+)/        |
            |                                            |
        pga_vmid                     pga_inverter: Ri = Rf = 10 kohm, (+) = VMID
    (rppd divider, buffer)                          amp >---------------o OUTN
    G1, G2 o--> pga_decoder --> S1..S4         pga_bias --> 10 uA to each amplifier

The gain-stage core (pga_core: the op-amp, its ladder and the four switches)
is drawn, and its layout comes from layout/pga_core.py. The inverter, the
VMID buffer, the bias and the decoder are not drawn. They are simulated from
their schematics with estimated wire loads.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Pin
     - Type
     - Description
   * - VDD
     - supply
     - 3.0 to 3.6 V
   * - VSS
     - supply
     - ground
   * - IN
     - analog input
     - the source, driven through 100 ohm and referenced to VMID
   * - VMID
     - analog output
     - VDD/2, the reference and return of the source. Stable with 10 pF to
       100 nF on the pin.
   * - OUTP
     - analog output
     - gain-stage output, inverted with respect to IN, loaded by 2 pF and
       10 kohm to a mid-supply
   * - OUTN
     - analog output
     - inverter output, in phase with IN, loaded by 2 pF and 10 kohm to a
       mid-supply
   * - G1
     - digital input
     - high bit of the gain code, 3.3 V CMOS
   * - G2
     - digital input
     - low bit of the gain code, 3.3 V CMOS
   * - EN
     - digital input
     - enable, 3.3 V CMOS, high to run

Gain codes
----------

The gain is the differential output (OUTP minus OUTN) over the source
voltage. The ladder is built from one rppd unit of 2 by 6.3 um (about
850 ohm), and its five sections hold 1.25, 2.5, 5, 6.5 and 7.67 units from
IN to FB. The 100 ohm source adds about 0.12 unit to the input section of
every step.

.. list-table::
   :header-rows: 1

   * - G1
     - G2
     - Closed switch
     - Input section (units)
     - Feedback section (units)
     - Stage gain
     - Differential gain
   * - 0
     - 0
     - S1 (tap T1)
     - 15.25
     - 7.67
     - -6 dB
     - 0 dB
   * - 0
     - 1
     - S2 (tap T2)
     - 8.75
     - 14.17
     - 4 dB
     - 10 dB
   * - 1
     - 0
     - S3 (tap T3)
     - 3.75
     - 19.17
     - 14 dB
     - 20 dB
   * - 1
     - 1
     - S4 (tap T4)
     - 1.25
     - 21.67
     - 24 dB
     - 30 dB

Operation
---------

Supply and start-up
   Connect VDD and VSS to a 3.0 to 3.6 V supply and drive EN high to run.
   The bias starts by itself. Its start-up circuit lifts the beta multiplier
   out of its zero-current state while VDD ramps with EN high, and also when
   EN rises with VDD already up. The start-up line of the table gives
   the time from VDD crossing 3.0 V on a 10 us ramp until the core's bias
   current stays within 1% of its final value. No line of the table covers
   the signal path during the ramp itself.

Source
   Drive IN through 100 ohm and return the source to VMID. The 100 ohm is
   part of the ladder's input section, so another source resistance changes
   every step. The 30 dB step moves most, because its input section is only
   1.25 units (about 1.06 kohm).

VMID
   VMID is an output at VDD/2. It comes from a divider of 16 matched rppd
   units of 150 kohm (2.4 Mohm, 1.4 uA), whose tap carries 7.3 pF and so
   has a 36 kHz corner, and from a two-stage buffer with a class-AB
   push-pull output that drives the pin through an isolation resistor of
   121 ohm. The buffer senses the pin through a string of 1.8 Mohm and its
   own output through 20 pF, so below about 4.4 kHz it holds the pin at the
   tap and above that it holds its own output there, and its fast loop
   never sees the pin's capacitance. The source's return current flows
   into VMID. At the
   0 dB step the source sees about 13.1 kohm (10.5 kohm with bcs
   resistors), so a full scale of 2.4 Vpp differential returns up to
   115 uA. The buffer sources and sinks 150 uA with no limit reached: the
   VMID deviation and drive ratio lines of the table give its excursion at
   50 uA and the ratio of its excursion at 150 uA to that at 50 uA, which
   stays near 3 for a linear output.

   You can place any capacitance from 10 pF (the bare pin, used in every
   bench) to 100 nF (pad, package, board, a filter or a decoupling
   capacitor) on VMID. The phase margin lines of the table give the
   buffer's loop at 10 pF, 100 pF and 1 nF, and the least margin over
   10 pF to 100 nF in 1-2-5 steps. Each is taken with the loop opened at
   the buffer's output, where both feedback paths pass. The least margin
   falls at 500 pF at every corner, where the pin's pole and zero sit near
   the fast loop's crossover.

   .. list-table:: VMID output impedance
      :header-rows: 1

      * - On the pin
        - Corner
        - 1 kHz
        - 100 kHz
        - 1 MHz
      * - 10 pF
        - tt
        - 26 ohm
        - 123 ohm
        - 128 ohm
      * - 10 pF
        - ss_cold
        - 34 ohm
        - 133 ohm
        - 140 ohm
      * - 10 pF
        - ff_hot
        - 20 ohm
        - 113 ohm
        - 117 ohm
      * - 100 nF
        - tt
        - 27 ohm
        - 16 ohm
        - 1.6 ohm

   From about 4 kHz up to the fast loop's crossover near 4 MHz the pin
   sees the isolation resistor, which is linear, and little of the output
   stage. A decoupling capacitor takes over above its corner with that
   resistor (13 kHz with 100 nF). These figures and the VMID plot below
   come from ``signoff sim doc/plots.toml plot_vmid_sweep --corner
   tt,ss_cold,ff_hot --at cpin=1e-11,1e-07`` (``make plots``) on the
   circuits of commit 1a26f07. With 100 nF the pin reads 34 and 20 ohm at 1 kHz at ss_cold
   and ff_hot, and the same 16 ohm and 1.6 ohm at 100 kHz and 1 MHz. The
   noise density of VMID at 500 kHz with 10 pF is 44.0 nV/rtHz at tt, 38.9
   at ss_cold and 50.7 at ff_hot, and about 1 nV/rtHz with 100 nF.
   That noise is common to the source and to both amplifiers'
   references and cancels for a source returned to VMID. A source returned anywhere else
   takes it in at the PGA's input. Do not drive VMID from outside, and
   keep other loads off it.

Supply ripple
   Ripple on VDD reaches the output in two ways: through each amplifier's
   own supply rejection, and through VMID, which the source and both
   amplifiers take as their reference. The divider's 36 kHz tap filter and
   an output stage whose gates are held to their own rails keep VMID at
   -18.0 dB of VDD at 138 kHz and -41.8 dB at 1.104 MHz at tt, and at
   -19.5 and -42.3 dB at ss_cold (``signoff sim doc/plots.toml
   plot_supply_sweep --corner tt,ss_cold --at code=0,1,2,3``, ``make
   plots`` on the circuits of commit 1a26f07). The same buffer gave -16.4 and -39.8 dB at
   ff_hot on the circuits of commit 0522d4f (``signoff sim
   signoff/pga.toml psrr``); that corner was not run again. The supply
   rejection lines of the table give the ripple on VDD referred to the
   input, on every step. Ripple on VSS is rejected by 70.9 dB at 138 kHz
   and 56.1 dB at 1.104 MHz on the 0 dB step at tt, and VMID follows VSS
   at 0 dB above the tap's corner, because the tap's filter capacitor
   returns to VSS (the same plot run). The supply plot
   below gives both against frequency.

Outputs
   OUTP and OUTN each drive 2 pF and 10 kohm to a mid-supply, which is the
   input of the receive filter. Both outputs rest at VMID. The distortion
   and transient lines of the table are taken at 1 Vpp differential output,
   except the full-scale line at 2.4 Vpp. On the 0 dB step the output
   overloads near 4.7 Vpp, where THD at 200 kHz reaches -40 dBc (4.60 Vpp at
   ss_cold). The first limit there is the junction of switch S4, whose tap
   T4 swings 0.91 times the source about VMID.

Gain switching
   G1 and G2 come from a 3.3 V CMOS domain of their own. The corners cross
   its level against VDD (3.6 V logic with VDD at 3.0 V, and 3.0 V logic
   with VDD at 3.6 V). The inputs switch at about 1.2 to 1.3 V. Each has a
   weak pull-down inside, so undriven pins select the 0 dB step (see
   Power-down and undriven pins). You can change the
   code while a signal is present. Each switch gate is driven by a NAND and
   a driver that close a switch fast and open one slowly, so the new switch
   closes before the old one opens and the summing node is never left
   floating. The transient gain error line steps through the four codes in
   one run and measures each code's gain from 20 us after its change.

   Three lines of the decoder, CC2 to CC4, switch the gain stage's
   compensation units. A unit is added before its tap moves down the gain
   and removed only after its tap has moved up: the compensation order
   line of the table gives the least lead or lag over the 12 code changes,
   2.49 ns or more. An idle unit's free plate is held on REP, a replica of
   the second stage's gate voltage, so it carries the charge of the units
   in use and a code change moves almost no charge between them.

   With the source quiet, OUTP minus OUTN is back within 2 mV of its new
   rest level at most 0.19 us after any of the 12 code changes, and leaves
   that level by at most 166 mV (at ff_hot on the change from 11 to 00;
   113 mV at tt and 77 mV at ss_cold, both from 11 to 01). At ff_hot each
   change's peak comes 6 to 16 ns after it. The changes that add units
   move it most, because each closing
   unit switch draws charge from the compensation node. The changes that
   raise the gain move it by 26 to 73 mV, the charge of the tap switches
   on the summing node. These are the settling
   and excursion lines of the table. The excursion with a tone present
   was not measured.

Power-down and undriven pins
   Drive EN low to turn the IP off. Every current then stops: the bias holds
   its beta multiplier and start-up off and turns off every amplifier's
   mirrors, the VMID divider's string is opened, and the decoder reads code
   00 whatever G1 and G2 do. In power-down the pins behave as follows.

   .. list-table::
      :header-rows: 1
      :widths: 16 84

      * - Pin
        - With EN low
      * - OUTP, OUTN
        - high impedance, left at the level of their loads (the receive
          filter's mid-supply)
      * - VMID
        - high impedance. Pin and board capacitance hold it, and the source
          and the output loads move it slowly. With 10 pF it drifted from
          1.65 V to about 2.0 V in 5 us at tt.
      * - IN
        - high impedance through the ladder to OUTP
      * - G1, G2
        - pull-downs released, no current drawn at any level
      * - EN
        - pull-down on, drawing no current while EN is low

   EN, G1 and G2 each have a pull-down of one long NMOS (0.3/80 um). It
   sinks at least 0.43 uA at 0.5 V and at most 1.24 uA from a pin held at
   vlogic over the corners, as sizing/pulldown_sizing.py computes, so a pin
   that nothing drives falls below 0.5 V against 100 nA of leakage. An
   undriven EN keeps the IP off, and undriven G pins with EN high select the
   0 dB step, the least gain and the safest on a loud line. The G pins'
   pull-downs are released in power-down, where the code has no meaning, so
   logic that holds G1 and G2 high while EN is low draws nothing from them.

   The off-current line of the table is all the current into VSS, taken
   after EN has fallen in the middle of a full-scale tone on the 30 dB step,
   with G1 and G2 held at vlogic and the tone still applied. The open-pin
   lines charge each undriven pin to vlogic, let it go and feed it 100 nA
   from vlogic through a 2 pF pad.

Wake-up
   When EN rises, the start-up capacitor kicks the bias, which settles
   within 1% in 0.3 to 0.5 us. For about 0.4 us a low-resistance divider
   precharges VMID's tap filter and the buffer's sense node is tied to its
   output, so the 36 us of the sense string do not delay the start. VMID
   settles within 1% in 0.28 to 4.6 us with 10 pF on the pin over the
   corners (the wake-up line's run, run A of the README), and at tt in
   0.40 us with 10 pF and 0.64 us with 1 nF (``signoff sim doc/plots.toml
   wake --corner tt --at cpin=1e-11,1e-09,1e-07``, ``make plots`` on the
   circuits of commit 1a26f07, the wake-up plot below). With 100 nF the same run reads VMID
   within 1% from the start, because the output loads hold the pin near
   VDD/2 through the ladder while EN is low and the capacitor keeps that
   level, and the gain is within 0.1 dB 7.37 us after EN's rise. A 100 nF
   pin that starts at 0 V is charged in about 30 us by the buffer's output
   current, overshoots to 1.89 V while the sense string catches up, and is
   within 1% of 1.646 V 117 us after EN's rise (the same deck at tt on the
   circuits of commit 0522d4f, with the pin
   started at 0 V and a 300 us run). The wake-up line
   of the table is the latest of three times after EN's rise: the bias
   within 1% of its final current, VMID within 1% of its final level, and
   the gain at 138 kHz within 0.1 dB of its final value. The gain is read
   over one period of the tone ending at each instant, so this time cannot
   be less than one period (7.25 us), and the line reads 7.3 to 7.5 us. The
   same bench changes the code from 11 to 00 2 ns after EN rises, and turns
   EN off in the middle of the tone and on again. Both wake-ups give the
   same time and a final gain within 0.0001 dB of each other.

Electrical characteristics
--------------------------

The table below is generated by doc/datasheet_table.py from the values.csv
that one ``signoff run signoff/pga.toml`` writes, and its first paragraph
names that run. Every bench of the run places rx_pga in the same harness
(benches/harness.spice): the source through 100 ohm referenced to VMID,
10 pF on VMID, 2 pF and 10 kohm from each output to VDD/2, and G1 and G2
driven through 1 kohm. The corners are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Resistors and capacitors
     - VDD
     - Temperature
     - G1 and G2 high level
   * - tt
     - tt
     - typical
     - 3.3 V
     - 27 C
     - 3.3 V
   * - ss_cold
     - ss
     - wcs
     - 3.0 V
     - -40 C
     - 3.6 V
   * - ff_hot
     - ff
     - bcs
     - 3.6 V
     - 125 C
     - 3.0 V

Typ is the tt corner, and min and max are the least and greatest of the
three corners. Gain error and flatness have one line for each step. Where
one figure covers several steps (the transient gain error and the model
lines), each corner contributes its worst step. The offset line gives the
mean minus and plus 3 sigma of its mismatch samples, so it has no typ. A
line that the specification states at tt only has a typ alone.

The source column names the netlists that the run simulated. "extracted
core" is Magic's extraction of the drawn pga_core with the other four blocks
from their schematics. Where a line measures one of those blocks, the block
comes first (for example "schematic inverter, extracted core"). "model" is
the Verilog-A model compared with the transistors. The script reads the
core's origin from each run's netlist, not from the configuration. The
limits come from signoff/pga.toml and the specification's limits file that it
includes, and a stretch limit gates nothing.

.. include:: datasheet_table.rst

To make the table again from a new run, pass its values.csv and name the
run::

   python3 doc/datasheet_table.py build/signoff/pga/spec/values.csv \
       --run "signoff run signoff/pga.toml on DATE" --output doc/datasheet_table.rst

The script fails, and writes nothing, when a row, a corner or a step is
missing from the run.

Plots
-----

``make plots`` makes the pictures below, each from a signoff run that it
names except the layout, which is drawn from build/gds/pga_core.gds.

.. figure:: gain_corners.png

   Gain against frequency on every step at tt, ss_cold and ff_hot, extracted
   core.

.. figure:: thd_frequency.png

   THD against frequency on every step at tt and ss_cold, extracted core,
   10 pF on VMID. The markers are the specification's limit at 200 kHz on
   the 20 dB step and the THD-at-550-kHz row's limit on every step. At
   1.104 MHz the 30 dB step reaches -69.7 dBc at tt and -65.7 dBc at
   ss_cold, which no row covers.

.. figure:: noise_30db.png

   Input-referred noise density at the 30 dB step.

.. figure:: psrr.png

   Rejection of ripple on VDD and on VSS, referred to the input, on every
   step at tt and ss_cold, and VMID over each supply, extracted core, 10 pF
   on VMID.

.. figure:: vmid_impedance.png

   Output impedance and noise density of VMID at tt, ss_cold and ff_hot,
   with 10 pF and with 100 nF on the pin.

.. figure:: startup.png

   Start-up of the bias on a supply ramp.

.. figure:: wake.png

   Wake-up from EN at tt with 10 pF, 1 nF and 100 nF on VMID, supply up,
   the code changing from 11 to 00 as EN rises, extracted core.

.. figure:: pga_core_layout.png

   Layout of pga_core.

Behavioural model
-----------------

model/rx_pga.va is a Verilog-A model of rx_pga with the same pins, compiled
with OpenVAF by ``make model``. Use it for system simulation and for long
runs, such as multitone spectra, that would take too long on transistors.
For each step it holds the gain, one pole, the input resistance, the output
offset, white and flicker input noise, and second- and third-order terms.
A second pair of terms acts on the rate of change of the output, so the
distortion grows with frequency as the transistors' does. The inverter has
its own gain, pole and distortion terms, so OUTN lags OUTP as it does on
the transistors.

The model also holds every limit that the transistors show on the 0 dB
step: each amplifier's output swing, VMID's source and sink current, and
the junction of switch S4 that tap T4 reaches near 4.7 Vpp differential.
VMID is a buffer with its output impedance and current limits behind the
divider's tap filter, and each step has a path from VDD and one from VMID
to the output, so supply ripple reaches the model's output as it does the
transistors'. The quiescent current is drawn from VDD, and so is the output
current. The code is read from G1 and G2 with smooth functions, and EN the
same way. With EN low the model draws its fitted off current, its outputs
and VMID let go, and the G pins' pull-downs are released. After EN rises
the bias comes on after a dead time with a time constant, and VMID follows
its tap with a time constant, each fitted so that it enters 1% of its
final value when the circuit's does. Like the
circuit, the model inverts: OUTP minus OUTN is in antiphase with the source.

The model bench (model in signoff/pga.toml) simulates the blocks apart at
each corner: the gain stage on each code with the 100 ohm source and the
inverter as its load, with a DC sweep of the source for the swing and the
S4 junction, the inverter, the VMID buffer (its impedance, its current
limits and its tap's supply path) and each step's paths from VDD and from
VMID. It fits the model's parameters from those runs and writes them as a
model card (rx_pga_model.spice) and as model_params.json into its run
folder. It then compares the model with a separate run of the whole rx_pga
at 138 kHz. It also finds the output level where THD at 200 kHz on the
0 dB step crosses -40 dBc, on the model and on the transistors, by
bisection in a few transients, and prints which limit sets the model's
level (the S4 junction at every corner). The model lines of the table come
from this bench. To use the fitted model,
load build/rx_pga.osdi in ngspice and instance it as
``ndut VDD VSS IN VMID OUTP OUTN G1 G2 EN rx_pga_fitted`` with the card
included. The model does not replace the transistors for any other line of
the table. ``make spectra`` runs the long multitone records on it, and
doc/results.rst gives their figures.

Changes from the original design
--------------------------------

rx_pga keeps the technique of the Rx-PGA in "Design of a 3 V CMOS
Programmable Gain Amplifier for the Information Signal Processing System"
(Je-Ho Song and Hwan-Yong Kim, in Korean), section 3.1. One basic op-amp
(section 2.2) is used twice: a gain stage whose resistors are selected by
four switches, and a second amplifier that inverts the first one's output
about Vmid. The original was simulated in HSPICE with 0.35 um CMOS
parameters at 3 V and 27 C. It set 0, 10, 20 and 30 dB within 1 dB, and its
basic op-amp reached 75 dB of gain and 60 degrees of phase margin. The table
lists what changed and why.

.. list-table::
   :header-rows: 1
   :widths: 12 24 34 30

   * - Item
     - Original
     - rx_pga
     - Reason
   * - Process
     - 0.35 um CMOS parameters in HSPICE
     - IHP SG13G2. Every transistor is a thick-oxide sg13_hv_nmos or
       sg13_hv_pmos, every resistor rppd and every capacitor cmim, simulated
       in ngspice with the kit's models.
     - The IP sits in a 3.3 V supply domain, which the kit serves with its
       thick-oxide devices. The kit's own passives bring their corner and
       mismatch models into every run.
   * - Supply and temperature
     - 3 V at 27 C
     - 3.0 to 3.6 V over -40 to 125 C, judged at tt, ss_cold and ff_hot
     - The IP is for an industrial wired-modem chip. Currents and gm move
       widely over the range, so every block was sized at both ends.
   * - Gain accuracy
     - Within 1 dB on every step (section 3.1)
     - Within 0.5 dB of nominal at 138 kHz on every step, and the 1.104 MHz
       gain within 1 dB of the 138 kHz gain, at every corner
     - These are the specification's limits. The receive band ends at
       1.104 MHz, so the gain is held flat up to there.
   * - Op-amp
     - Two stages, 16 devices all 1.2 um long (table 1). 75 dB of gain and
       60 degrees of phase margin at 3 V and 27 C (section 2.2).
     - Two-stage Miller op-amp of eight transistors, its tail and second
       stage 28 and 100 times the 10 uA reference. At least 55 degrees of
       phase margin for each amplifier in its own loop at every corner.
     - The margin is budgeted at ff_hot, where GBW is highest. The
       open-loop gain is no row of its own, and its effect is held by the
       gain error.
   * - Input pair
     - The matched pair m1 and m2 of table 1 is n-channel.
     - p-channel, 180/0.7 um a device (126 um2), bodies tied to the tail
     - A p-channel pair has lower flicker noise, which counts at the 30 dB
       step, and the large gate area keeps the untrimmed offset low. An
       n-channel pair was estimated to sit on the noise budget at 500 kHz
       and 125 C.
   * - Bias
     - Not described in the text
     - Constant-gm beta multiplier (K = 4, 8.8 kohm rppd degeneration) with
       a start-up circuit, one 10 uA sink for each amplifier
     - gm is set by a resistor rather than by mobility, so GBW follows
       1/(R Cc) of two passives and tracks temperature. A beta multiplier
       can rest at zero current, so the start-up circuit lifts it out while
       VDD ramps.
   * - Gain ladder
     - Resistor values chosen for the four gains, not given in the text
     - One tapped ladder of 35 identical rppd units in series and parallel
       groups, drawn in one row with a dummy unit at each end and every
       section's centroid at the centre of the row. The 100 ohm source is
       part of the input section.
     - Ratios of one unit hold over the sheet-resistance corners, and the
       parallel groups give fractional sections that put every step within
       0.1 dB of its ratio. A uniform string tapped at unit boundaries
       missed the 20 dB step.
   * - Compensation
     - Not described in the text
     - Four equal cmim units of 0.83 pF (3.3 pF) behind a 720 ohm nulling
       resistor. The gain stage switches three of them on its compensation
       node, so it runs with four, three, two and one on the 0, 10, 20 and
       30 dB steps. An idle unit's free plate is held by an NMOS on REP, a
       diode replica of the second stage carrying 20 uA out of the second
       stage's 1 mA. The inverter keeps all four.
     - The mirror and summing-node poles cost most of the phase margin at
       ff_hot. The nulling resistor is set well above 1/gm of the second
       stage, so its zero gives that phase back. One capacitor sized for
       the 0 dB step left the 30 dB step about 14 dB of loop gain at
       550 kHz and THD there near -64 dBc at ss_cold. Idle units tied to
       OUT carried no charge, and a code change then moved OUTP minus OUTN
       by up to 1.6 V.
   * - Switches
     - Switching transistors S1 to S4, set by the gain-control table
       (figure 5), which holds one of the four lines at 0 and the other
       three at 1 for each code
     - Four NMOS switches of 12/0.45 um, each between a tap and the
       op-amp's inverting input, exactly one closed for each code
     - No signal current flows into the inverting input, so a switch's
       on-resistance stays out of the gain and adds only to the summing
       node's pole.
   * - Decoder and gain inputs
     - A gain-control circuit driven by digital logic and the main
       controller (abstract, section 3.1)
     - Static decoder of sg13_hv gates. Each switch gate comes from a NAND
       and a driver with long turn-off devices (0.3/8 um), so a switch
       closes fast and opens slowly. Each input is read by a long NMOS
       against a stack of two long PMOS.
     - The new switch closes before the old one opens, so the summing node
       never floats while the code changes. G1 and G2 come from a logic
       supply of their own, so a high input can sit 0.6 V below VDD, and
       the stack keeps the current that then flows small.
   * - Unity inverter
     - Second basic op-amp, giving the output 180 degrees apart
       (section 3.1)
     - The same op-amp with Ri = Rf = 10 kohm, each four 2.5 kohm rppd
       units in series
     - Equal units set the gain by count. The 10 kohm value is part of the
       phase-margin budget at ff_hot.
   * - VMID
     - Vmid terminal as the middle voltage of the two outputs
       (section 3.1), its source not described
     - Divider of 16 matched 150 kohm rppd units with a 36 kHz tap filter,
       and a two-stage buffer with a class-AB push-pull output behind a
       121 ohm isolation resistor with dual feedback, that sources and sinks
       150 uA and is stable with 10 pF to 100 nF on the pin
     - The source returns its current through VMID, up to 115 uA peak at
       the 0 dB step with 2.4 Vpp differential output, and the pin carries
       the board's capacitance. VMID is the reference of both amplifiers,
       so its ripple reaches the output, and the slow tap filter keeps
       supply ripple off it.
   * - Source and loads
     - A 1.1 MHz continuous-time low-pass filter follows the PGA (abstract)
     - Source through 100 ohm referenced to VMID. Each output drives 2 pF
       and 10 kohm to a mid-supply.
     - These are the specification's conditions, and every bench applies
       them.
   * - Verification
     - Gain from AC and transient runs at one condition (section 3.1)
     - Gain, flatness, phase margin of each amplifier (the VMID buffer at
       10 pF, 100 pF and 1 nF, and its least over 10 pF to 100 nF), offset
       with 30 mismatch samples, noise, THD at 1 Vpp and at full scale, THD
       at 550 kHz on every step, power, start-up, a transient through the
       four codes, settling and excursion after each of the 12 code
       changes, the decoder with the order of its compensation lines, the
       VMID drive at 50 and 150 uA and the supply rejection on every step,
       at three corners
     - A production block must meet every figure at the ends of its
       ranges and with mismatch.
   * - Layout
     - Simulation only
     - pga_core is drawn from the kit's PCells, checked for DRC and LVS by
       signoff, and simulated from its Magic extraction in every bench. The
       other four blocks are schematics with estimated wire loads.
     - The summing node and the second-stage gate set the phase margin and
       the flatness, so their parasitics are extracted rather than
       estimated.
   * - Model
     - None
     - Verilog-A model of rx_pga, fitted at each corner from block runs and
       compared with the whole PGA in gain and in its overload level
     - Long spectra and system simulation are too slow on transistors.
