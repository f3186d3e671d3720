# recast-pga

recast-pga is a receive programmable-gain amplifier, hard IP on IHP SG13G2 for an industrial wired-modem chip. It takes a single-ended line signal, referenced to its own VMID pin and driven through 100 ohm, and delivers it as a differential pair with 0, 10, 20 or 30 dB of gain from a two-bit code, flat to 1.104 MHz, on a 3.0 to 3.6 V supply over -40 to 125 C.

One two-stage Miller op-amp is used twice. The first instance is an inverting gain stage whose rppd feedback ladder is tapped by four switches, one closed at a time. The second is a unity inverter that mirrors OUTP about VMID into OUTN, so the differential gain is the stage gain plus 6.02 dB. This keeps the technique of the 3 V CMOS Rx-PGA for ADSL (Design of a 3 V CMOS Programmable Gain Amplifier for the Information Signal Processing System, section 3.1). Every device is sg13_hv, every resistor rppd and every capacitor cmim.

```
             source, 100 ohm, referenced to VMID
   IN  o-----+
             |                      pga_core
             +--[ladder: IN - T4 - T3 - T2 - T1 - FB]------------+
                   |    |    |    |                               |
                  S4   S3   S2   S1   one closed                  |
                   +----+----+----+-- SUM --(-)\                  |
                                              amp >--+-- OUT -----+--------o OUTP
                                   VMID ----(+)/     |
                                         COMP --+-- Cc unit --+ (4 equal units on OUT:
                                                +-- k2,k3,k4 -+  one fixed, three switched
                                                  by CC2..CC4, idle ones held on REP by CB2..CB4)

              pga_inverter: Ri = Rf = 10 kohm, (+) = VMID, all four Cc units
   OUTP ---[Ri]--(-)\
                   amp >------------------------------------------------o OUTN
   VMID --------(+)/

              pga_vmid                                   10 pF to 100 nF on the pin
   rppd divider, VDD/2 --(+)\   DRIVE
   sense, slow string ---(-)  class-AB >--+--[Riso 121 ohm]--+-----------o VMID
                       Cf (4 units) from DRIVE to the sense  |
                                       slow string back from the pin

   G1, G2, EN o--> pga_decoder --> S1..S4, CC2..CC4, CB2..CB4, PD, PDB
                   pga_bias    --> 10 uA to each amplifier, all off with EN low
```

## Results

Every block is drawn by its own script under layout/, and each has a configuration of kind analog of its own name in which it passes the kit's KLayout DRC, matches its schematic in LVS and meets its own row at tt (3.3 V, 27 C), ss_cold (ss, wcs passives, 3.0 V, -40 C) and ff_hot (ff, bcs passives, 3.6 V, 125 C). Every bench of the whole PGA (signoff/pga.toml) simulates the extractions of the core, the inverter, the VMID block and the decoder and the bias's schematic. The bias's extraction stays out of the whole PGA and on signoff/pending, because beside the extracted VMID block the whole PGA's operating point does not converge (doc/results.rst, Drawn blocks). Each figure below is the worst over the three corners.

| Row | Limit | Worst | Where | Netlists | Run |
|---|---|---|---|---|---|
| Gain error at 138 kHz, every step | at most 0.5 dB | 0.121 dB | ff_hot, 20 dB | four blocks extracted, bias schematic | A |
| Flatness at 1.104 MHz, 0, 10 and 20 dB steps | at most 1 dB | 0.018 dB | ss_cold, 20 dB | same | A |
| Flatness at 1.104 MHz, 30 dB step (stretch) | at most 1 dB | 0.036 dB | ss_cold | same | A |
| Phase margin, gain stage at 0 dB, whole-PGA loop bench | at least 55 deg | 74.3 deg | ff_hot | same | A |
| Phase margin, gain stage at 10, 20 and 30 dB (own row) | at least 55 deg | 72.2 deg | ff_hot, 10 dB | same | A |
| Lead or lag of a compensation unit against its tap, 12 code changes (own row) | at least 1 ns | 3.25 ns | ss_cold | same | A |
| Make-before-break overlap of the tap switches (own row) | at least 2 ns | 6.83 ns | ss_cold | same | A |
| Phase margin, unity inverter | at least 55 deg | 80.6 deg | ff_hot | same | A |
| Phase margin, VMID buffer, 10 pF on the pin | at least 55 deg | 99.3 deg | ff_hot | same | A |
| Phase margin, VMID buffer, 100 pF on the pin (own row) | at least 55 deg | 89.6 deg | ff_hot | same | A |
| Phase margin, VMID buffer, 1 nF on the pin (own row) | at least 55 deg | 83.8 deg | ff_hot | same | A |
| Phase margin, VMID buffer, least over 10 pF to 100 nF in 1-2-5 steps (own row) | at least 55 deg | 81.1 deg | ff_hot | same | A |
| Input-referred offset at 30 dB, 3 sigma of 30 samples | within 9 mV | 2.78 mV | tt | same | A |
| Input-referred noise at 30 dB, 500 kHz | at most 30 nV/rtHz | 10.5 nV/rtHz | ff_hot | same | A |
| THD, 1 Vpp differential, 200 kHz, 20 dB | at most -60 dBc (stretch -66) | -100.4 dBc | ss_cold | same | A |
| THD, 2.4 Vpp differential, 200 kHz, 0 dB (own row) | at most -60 dBc | -91.3 dBc | ss_cold | same | A |
| THD, 1 Vpp differential, 550 kHz, every step (own row) | at most -70 dBc | -77.2 dBc | ss_cold, 30 dB | same | A |
| Idle supply power | at most 17 mW | 9.37 mW | tt only | same | A |
| Bias settling after VDD crosses 3.0 V | at most 20 us | 0.61 us | ff_hot | same | A |
| Transient gain error over the four codes | at most 1 dB | 0.121 dB | ff_hot | same | A |
| Codes that close exactly their own switch | 4 of 4 | 4 | every corner | same | A |
| Settling within 2 mV after each of the 12 code changes (own row) | at most 2 us | 0.216 us | ff_hot | same | A |
| Largest excursion of OUTP minus OUTN after a code change (own row) | at most 240 mV | 172 mV | ff_hot | same | A |
| VMID deviation while sourcing and sinking 50 uA (own row) | at most 10 mV | 6.77 mV | ss_cold | same | A |
| VMID excursion at 150 uA over that at 50 uA (own row) | at most 3.3 | 3.00 | ff_hot | same | A |
| VMID block idle current (own row) | at most 500 uA | 364 uA | ff_hot | same | A |
| VDD ripple rejection at 138 kHz, input-referred, every step (own row) | at least 60 dB | 68.4 dB | ss_cold, 0 dB | same | A |
| VDD ripple rejection at 1.104 MHz, input-referred, every step (own row) | at least 50 dB | 53.1 dB | ss_cold, 0 dB | same | A |
| Current into VSS with EN low after EN falls during a full-scale tone (own row) | at most 5 uA | 0.107 uA | ff_hot | same | A |
| Wake-up from EN's rise, 10 pF on VMID (own row) | at most 20 us | 7.45 us | ss_cold | same | A |
| Gain error from 0 dB with G1 and G2 undriven (own row) | at most 0.5 dB | 0.033 dB | ff_hot | same | A |
| Undriven G1 and G2, charged to vlogic and fed 100 nA (own row) | at most 0.5 V | 0.108 V | ff_hot | same | A |
| Current into VSS with EN undriven (own row) | at most 5 uA | 0.202 uA | ff_hot | same | A |
| Undriven EN, charged to vlogic and fed 100 nA (own row) | at most 0.5 V | 0.108 V | ff_hot | same | A |
| Model gain at 138 kHz against the whole PGA, worst step | at most 0.2 dB | 0.001 dB | ss_cold | model, fitted on the same netlists | A |
| Model gain error from nominal at 138 kHz (own row) | at most 0.5 dB | 0.121 dB | ff_hot | model | A |
| Model over transistors, 0 dB step's -40 dBc overload level (own row) | 0.9 to 1.1 | 1.005 | ff_hot | model and transistors | A |
| Phase margin, drawn core alone, 0 dB | at least 55 deg | 74.2 deg | ff_hot | core extracted | B |
| Phase margin, drawn inverter alone | at least 55 deg | 80.7 deg | ff_hot | inverter extracted | C |
| Phase margin, drawn VMID buffer alone, least over 10 pF to 100 nF | at least 55 deg | 81.1 deg | ff_hot, 500 pF | VMID block extracted | D |
| Bias settling after VDD crosses 3.0 V, drawn bias alone | at most 20 us | 0.92 us | tt | bias extracted | E |
| Compensation order, drawn decoder alone | at least 1 ns | 3.26 ns | ss_cold | decoder extracted | F |

Runs A to F are `signoff run` of signoff/pga.toml, pga_core.toml, pga_inverter.toml, pga_vmid.toml, pga_bias.toml and pga_decoder.toml, all inside one `bash .ci/run` on a clean clone of commit 18295dd on 2026-12-24, with an empty HOME and PATH holding only the system's directories (so python3 was Debian's 3.13). That run took 3130 s on 8 cores, over the specification's aim of 30 minutes (signoff/pending), and passed 265 tests. Runs B to F gave SIGNOFF PASS. Run A met all 37 items of its specification but gave SIGNOFF FAIL, because two of its planted faults, code_glitch_ties_on_out and bias_clamp_polarity, failed to build: the kit's PCell library writes its modules under fixed names in the temporary folder, and two faults redrew their blocks at once. Later commits give each layout script a temporary folder of its own and change no circuit, bench or limit. In a block's own run (B to F) the other blocks are schematics, and in run A the bias is.

Drawn areas from runs B to F: pga_core 14,289 um2, pga_inverter 14,942 um2, pga_vmid 76,086 um2, pga_bias 12,510 um2, pga_decoder 6,781 um2. In run A the faults startup_injector_shorted, decoder_s2_polarity, inverter_feedback_unit_missing, en_pulldown_missing and comp_order_reversed were caught. In runs B, D and F layout_sum_via_missing, vmid_cf_on_pin and comp_order_reversed were caught. Each fault that patches a drawn block's schematic patches its layout script the same way and redraws its block.

![Layout of pga_core](doc/pga_core_layout.png)

![Gain against frequency at tt](doc/gain_tt.png)

![The four codes in one transient at tt](doc/function_tt.png)

`make plots` makes these pictures and the datasheet's (gain at three corners, THD against frequency, noise density, start-up, supply rejection against frequency on every step, VMID's output impedance and noise, and the wake-up from EN). Each comes from `signoff sim` on the extracted core and names its run under the plot. The layout picture is drawn from build/gds/pga_core.gds by doc/layout_png.py.

The Verilog-A model, model/rx_pga.va, holds for each step the gain, one pole, the input resistance, the output offset, white and flicker input noise, and second- and third-order terms, with a second pair on the output's rate so that its distortion rises with frequency as the circuit's does. The inverter has its own pole, VMID is a buffer with its output impedance and current limits, each step has a path from VDD and one from VMID, and the outputs clip where the transistors do (each amplifier's swing, VMID's current and the junction of switch S4). EN is read at the decoder's threshold like G1 and G2. With EN low the model draws only its off current, lets go of OUTP, OUTN and VMID and releases the G pins' pull-downs. After EN rises its bias starts after a delay and settles with a time constant of its own, and VMID follows the divider's tap, each with the first-order time constant that enters 1% when the circuit's does, so a system simulation sees the circuit's wake-up time. The model bench, `model` in signoff/pga.toml, fits it at each corner from the gain stage, the inverter, the VMID buffer and the supply paths simulated apart, fits the off current, the bias's start and VMID's settling from the five blocks off and then woken by EN, compares its gain with a separate run of the whole rx_pga, and bisects the 0 dB step's -40 dBc overload level on both. `make spectra` runs the long multitone records on it.

Runs outside CI are recorded in doc/results.rst: the crossings of the specified ranges (schematic, with the extracted core, and again after the compensation units and the isolated VMID buffer), THD at 550 kHz with 100 nF on VMID, the model's THD at 550 kHz against the transistors, the excursion on each of the 12 code changes, the 300-sample offset runs at every corner, the gain steps at ss_cold, the extracted figures set beside the schematic ones, the VMID pin and supply rejection against the design review's cases, the model against the transistors on noise, THD, the band-edge gain, supply rejection and overload, and the long spectra on the model. The reviews of the plan are in doc/design_review.rst and the design failures met on the way are in doc/failures.rst.

## Pins

| Pin | Kind | Condition |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IN | analog input | 100 ohm source referenced to VMID |
| VMID | analog output | VDD/2, the source's reference and return, stable with 10 pF to 100 nF on the pin, high impedance with EN low |
| OUTP, OUTN | analog outputs | each 2 pF and 10 kohm to a mid-supply, high impedance with EN low |
| G1, G2 | digital inputs | 3.3 V CMOS, G1 the high bit, weak pull-down inside, so undriven they select 0 dB |
| EN | digital input | 3.3 V CMOS, high to run, weak pull-down inside, so undriven the IP is off |

| G1 G2 | Closed switch | Gain |
|---|---|---|
| 0 0 | S1 | 0 dB |
| 0 1 | S2 | 10 dB |
| 1 0 | S3 | 20 dB |
| 1 1 | S4 | 30 dB |

With EN low every current stops and the IP draws well under 1 uA (the off-current row). The bias, the VMID buffer and both op-amps are clamped off, the VMID divider is opened, and the decoder reads code 00. When EN rises, the start-up kicks the bias, and for about 0.4 us a divider precharges VMID's tap while the buffer's sense node is tied to its output, so the gain is back within 0.1 dB in one period of the 138 kHz test tone. The wake-up row reads the gain over the tone's period that ends at each instant, so it cannot fall below 7.25 us. The bias settles in 0.3 to 0.5 us and VMID in 0.29 to 4.6 us over the corners (the wake bench run by `signoff sim` at each corner on the circuits of 0522d4f). [doc/datasheet.rst](doc/datasheet.rst) gives each pin's state in power-down and the wake-up waveform (doc/wake.png, from `make plots`).

## Set-up and use

You need the tools of the chip machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF (which compiles the model), Magic, Netgen and KLayout (which signoff runs on the drawn core), Python 3 and the `signoff` command. The layout script takes the kit's PCells through the klayout Python package of requirements.txt and writes the GDS with gdstk. `signoff` is the project's sign-off and a tool that the project needs. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on signoff/pending.

On a fresh machine, two commands do all the set-up and the work:

```
make typical    # the whole PGA at the typical corner, every bench
make check      # the measurement tests, the layout, then signoff run on every configuration
```

Both first install the Python packages of requirements.txt. `make check` is the test command that `.ci/run` calls. It runs the tests under tests/, draws the core, compiles the model, then runs `signoff run` whole on every configuration in signoff/, and prints signoff/pending. `.ci/run` also installs the Debian packages it uses.

| Target | What it does |
|---|---|
| `make gmid` | gm/ID tables of sg13_hv_nmos and sg13_hv_pmos under build/gmid/ |
| `make layout` | the layout of pga_core, build/gds/pga_core.gds |
| `make typical` | every bench at the typical corner |
| `make check` | tests, the layout and the whole sign-off |
| `make offset-300` | the offset bench with 300 mismatch samples at every corner, on the schematic |
| `make crossings` | each block's shortest bench, the gain bench and the core's loop at the crossings of the specified ranges |
| `make model` | the Verilog-A model compiled by OpenVAF, build/rx_pga.osdi |
| `make plots` | the README's and the datasheet's pictures under doc/ |
| `make spectra` | multitone, THD and level records on the model, fitted at every corner |
| `make datasheet RUN="..."` | doc/datasheet_table.rst from build/signoff/pga/spec/values.csv of a whole `signoff run signoff/pga.toml`, naming that run |

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE, and the top level rx_pga |
| layout/ | the layout script of pga_core, which places the kit's PCells and draws their wiring |
| benches/ | plain ngspice decks, one a row, measure.py for the figures taken from waveforms, and the model bench (model.py, modelfit.py and its decks under benches/model/) |
| model/ | the Verilog-A model of rx_pga and the spectra script |
| sizing/ | gm/ID extraction and the sizing scripts of each block |
| signoff/ | the sign-off configurations (the whole PGA, and the drawn core of kind analog), their locked limits and the pending list |
| crossings/ | two extra corners for the crossings of passives against transistors, run outside CI |
| tests/ | tests of the measurements, the model fit, the compiled model, the spectra and the plot and datasheet scripts, their inputs under tests/cases/, and the planted faults under tests/faults/ |
| doc/ | datasheet, design review, design failures, results of runs outside CI, and the plot scripts |
