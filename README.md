# Eisel

Eisel is a wideband inductorless low-noise amplifier for the receive path of a multi-band radio on SKY130. It works from 0.1 to 1 GHz at 1.8 V, with a differential output into a passive mixer. A replica sensor beside the core lets a production tester choose the bias and feedback trim codes from ten DC voltages, read through one test pin, so that no RF measurement is needed on the floor.

The core is a noise-cancelling common-gate, common-source balun. Branch N is a cascoded push-pull inverter (MN1, MP1) whose NMOS is self-biased from its own output. Branch P is a common-gate NMOS (MN2) whose gate is driven from branch N's output, so its input conductance is boosted. A switched resistor bank feeds OUTN back to RFIN. The LNA core, its bank and the sensor are drawn in Magic as one cell, eisel_core, and every locked row is judged on its extraction.

```
            IREF ──> bias_mirror ──IBIAS──> lna_core ──OUTP/OUTN──> passive mixer
                      │  (4 legs)            │    ▲
 BIAS_CODE ─┐         │ sensor leg           FB   │ RFIN <── 50 ohm source
 RF_CODE  ──┼─> eisel_ctrl                   │    │
 SENSE_EN ──┤     │  └──short[3:0]──> rf_bank ┘────┘
 SENSE_SEL ─┘     │                 (CFB + ten equal units, five taps)
                  └──sel[9:0], idle──> sense_mux <── replica_sensor (ten nodes)
                                          │
                                      SENSE_OUT
```

## Results

The figures below come from `signoff run signoff/eisel.toml` in `.ci/run` on a clean clone of commit 070024d (later commits change only documents), with the core extracted from its layout (capacitance only, no wire resistance) and the mirror, mux and logic as schematics with estimated wire loads, at the four locked corners (tt at 1.8 V and 27 C; ss_cold at 1.62 V, -40 C, high R and C; ss_hot at 1.62 V, 85 C, low R and C; ff_cold at 1.98 V, -40 C, high R and C). Rows marked schematic come from `signoff run signoff/eisel_schematic.toml` in the same run, because their benches probe inside the core. That configuration also holds fs at -40 C and 1.62 V and ff at 85 C and 1.98 V, where two of its rows miss and stand in signoff/pending, so it ends SIGNOFF OPEN. The trim bench applies the code that the committed calibration network (model/network.txt) picks from the sensor's readings at each corner and mismatch sample. The model's rows come from the calibration bench at tt on the extracted core.

| row | limit | tt | worst over the corners | source |
|---|---|---|---|---|
| transducer gain at 1 GHz | at least 13 dB | 20.30 dB | 19.01 dB (ss_hot) | extracted, trim bench |
| NF at 1 GHz, from .noise | at most 5 dB | 2.97 dB | 4.00 dB (ss_hot) | extracted, trim bench |
| S11, 0.1 to 1 GHz | at most -7 dB | -21.0 dB | -15.1 dB (ff_cold) | extracted, trim bench |
| power, sensor off | at most 20 mW | 9.61 mW | | extracted, trim bench |
| gain, NF, S11 over 8 mismatch samples (worst) | as above | 20.12 dB, 3.02 dB, -19.7 dB | | extracted, trim bench |
| gain-prediction FoM, 60 held-out dies at 25 codes | at most 0.5 | 0.151 | | model, calibration bench |
| held-out dies that also pass with the picked code | at least 90% | 100% | | model, calibration bench |
| largest predicted against simulated gain, held-out dies at their picked codes | at most 0.5 dB | 0.296 dB | | model, calibration bench |
| whole circuit in transient, gain at 1 GHz | at least 13 dB | 20.29 dB | 19.00 dB (ss_hot) | extracted, top bench |
| stability, mu from 10 MHz to 20 GHz, 25 codes | at least 1 | 1.199 | 1.179 (ss_hot) | extracted, stability bench |
| start-up after a 1 us ramp | at most 5 us | 1.46 us | 2.21 us (ff_cold) | extracted, startup bench |
| IIP3 at 500 MHz (stretch) | at least -8 dBm | -5.60 dBm | | extracted, iip3 bench |
| drawn core alone, gain at 1 GHz | at least 13 dB | 20.30 dB | 19.03 dB (ss_hot) | extracted, core bench (`signoff run signoff/eisel_core.toml`) |
| readings inside the training range (own rows) | 1 at every corner and sample | 1 | 1 | extracted, trim bench |
| model gain error at the test condition, picked code (own rows) | at most 0.5 dB | 0.039 dB | 0.136 dB (tt, mismatch sample 8) | model and extracted, trim bench |
| NF target (own row) | at most 4.3 dB | 2.97 dB | 4.00 dB (ss_hot) | extracted, trim bench |
| output amplitude imbalance at 1 GHz (own row) | at most 1.5 dB | 0.58 dB | 1.09 dB (ss_hot) | extracted, trim bench |
| output phase error at 1 GHz (own row) | at most 10 degrees | 7.0 degrees | 8.6 degrees (ss_cold) | extracted, trim bench |
| feedback trim direction through the logic (own row) | span at least 1.5 | 1.86 | 1.85 (ss_hot) | extracted, top bench |
| feedback bank ratio of each RF code to code 2 through the logic (own row) | at most 2% | 0.23% | 0.83% (ss_hot) | extracted, top bench |
| stability, mu from 1 kHz to 10 MHz (own row) | at least 1 | 1.195 | 1.176 (ss_hot) | extracted, stability bench |
| smallest loop phase margin, codes 0, 2, 4 (own row) | at least 45 degrees | 70.9 degrees | 65.8 degrees (ss_hot) | schematic, loops bench |
| smallest margin above saturation, codes 0, 2, 4 (own row) | at least 0.1 V | 0.195 V | 0.057 V (ff, 85 C, 1.98 V), open, and 0.112 V (ss_hot) at the locked corners | schematic, headroom bench |
| feedback bank step error at 1 GHz (own row) | at most 2% | 0.46% | 1.02% (ss_cold) | schematic, rf_bank bench |
| current that SENSE_EN low leaves in the sensor, mirror and mux (own row) | at most 1 uA | 0.032 uA | 5.51 uA (ff, 85 C, 1.98 V), open, and 0.078 uA (ss_hot) at the locked corners | schematic, sensor bench |
| sensor node against its core node (own row) | at most 20 mV | 9.0 mV | 12.8 mV (ff, 85 C, 1.98 V) | schematic, sensor bench |
| eisel_ctrl against its reference, RTL and gate netlist, 2048 vectors (every word of the 11 input bits) | no failure | 0 failures | | logic bench, Icarus |
| output bits still unknown once the inputs are driven, RTL and gate netlist | none | 0 | | logic bench, Icarus |
| eisel_ctrl routed, detailed-route DRC violations | 0 | 0 | | flow bench (`signoff sim signoff/eisel.toml flow --corner tt`) |
| eisel_ctrl worst setup or hold slack at ss_n40C_1v60 Liberty, 5% derate | at least 0 ns | 0.638 ns (hold) | | flow bench |
| eisel_ctrl worst setup or hold slack at ff_n40C_1v95 Liberty, 5% derate | at least 0 ns | 0.223 ns (hold) | | flow bench |
| routed eisel_ctrl (6_final.v) against its reference, and its unknown outputs after reset (own rows) | none | 0, 0 | | flow bench, Icarus |

The drawn core is 369.9 by 519.4 um. Sign-off finds zero DRC errors in Magic's rules and KLayout's deck, but runs neither the antenna rules nor the density rules on it, and its LVS matches (doc/layout.png). Its extraction, on which every extracted figure of the table rests, is capacitance only, with no wire resistance. The datasheet (doc/datasheet.rst) has the pins, codes, the test procedure, every row with its margin and source, the calibration network's figures, the trim map over 25 codes on the extracted core (doc/trim_map.csv), 100 mismatch samples (doc/mismatch.csv), the process spread over 30 dies (doc/spread.csv), the sensor beside the core, the noise budget and the headroom. The plots are doc/curves.png (gain, NF and S11 at the four corners), doc/trim_map.png, doc/calibration.png (predicted against simulated gain, pass ratios) and doc/layout.png. The open items stand in signoff/pending, which CI prints.

## Tools

- `signoff`, the sign-off command installed on the machine. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45, xschem, Magic, netgen, KLayout with its Python module, Yosys (with read_slang), Icarus Verilog, GNU make, and the sky130A kit under `$PDK_ROOT`.
- OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, run where they are installed.
- Python 3.11 or later with numpy, scipy, scikit-rf, matplotlib and pytest, pinned in requirements.txt. Every package named in the specification is served, so none is replaced.

## Commands

```
python3 -m venv .venv && .venv/bin/python -m pip install -r requirements.txt && PATH="$PWD/.venv/bin:$PATH" make && PATH="$PWD/.venv/bin:$PATH" signoff run signoff/eisel.toml
python3 -m venv .venv && .venv/bin/python -m pip install -r requirements.txt && .venv/bin/python -m pytest -q tests
```

The first builds everything and signs it off, and the second runs the tests of the measurement code. Both install the Python packages into .venv in the checkout, at the versions in requirements.txt that CI ran, so a system Python that refuses pip serves too (on Debian, `python3 -m venv` needs the python3-venv package, which `.ci/run` installs where it is missing). The benches are started as `python3`, so the PATH must put .venv/bin first.

`make` netlists the xschem cells into build/netlist (the view that LVS reads) and build/sim (the same with estimated wire loads), draws eisel_core into build/layout with Magic and checks the device count of the GDS, and synthesises eisel_ctrl into sky130_fd_sc_hd cells. `make flow` takes eisel_ctrl from RTL through the stock OpenROAD flow on sky130hd into build/flow (flow/run.sh, under a minute on 2 cores). `.ci/run` installs the Python packages, runs both commands and signs off every configuration in signoff/.

| configuration | kind | holds |
|---|---|---|
| signoff/eisel.toml | models | every locked row, on the extracted core; the planted mirror, mux and logic faults |
| signoff/eisel_core.toml | analog | the drawn core alone: DRC, LVS, extraction, its gain row and its resistor sizes; the planted layout fault |
| signoff/eisel_schematic.toml | models | the design's own rows whose benches probe inside the core, on the schematic cells; no locked limits |

One bench at one corner is run with `signoff sim signoff/eisel.toml BENCH --corner tt`.

The calibration bench is the longest part of CI. Its cost was measured die by die, and the bench prints it on every run:

| dies | codes each | one die, median, two workers | one die, median, six workers | worker-seconds, six workers |
|---|---|---|---|---|
| 60 held-out | 25 | 18.4 s | 19.1 s | 1220 |
| 500 training and 15 kit-corner | 5 | 7.7 s | 8.2 s | 4281 |

About 5 s of each die is the netlist and the ten operating points of the readout, and each code adds about 0.5 s (two operating points, a 21-point AC sweep and one noise point). The two-worker column is from `taskset -c 0,1 signoff sim signoff/eisel.toml calibration --corner tt` at commit 90cc2d5, which the bench's former 30-minute limit stopped after all 60 held-out dies and 310 training dies, so the whole bench on two cores is projected at about 43 minutes. The six-worker column is from `make model` under `taskset -c 2-7` at commit ac6bab7 (920 s of wall time). The kit-corner dies now take five codes instead of 25, because only the held-out dies are scored at every code, and the bench sizes its pool from the cores that it may use. Its limit in signoff/eisel.toml is 90 minutes, about twice the two-core time, because in CI it shares those cores with the other benches.

`.ci/run` on a clean clone with an empty HOME took 3585 s (60 minutes) under `taskset -c 0,1` at commit 4b2e57b, of which the calibration bench took 3282 s (55 minutes) on two workers, and 1331 s (22 minutes) under `taskset -c 2-7` at commit 070024d. The two runs overlapped on disjoint cores. Both ended SIGNOFF PASS for the main and drawn-core configurations and SIGNOFF OPEN for the schematic one, whose misses stand in signoff/pending.

Runs outside CI, whose results are committed:

| target | writes |
|---|---|
| make model | model/network.txt, the calibration network retrained by the calibration bench on fresh dies |
| make trim-map | doc/trim_map.csv, 25 codes at the four corners, extracted |
| make mismatch | doc/mismatch.csv, the trim bench over 100 fixed-seed mismatch samples at tt, extracted |
| make spread | doc/spread.csv, the die machinery's checks and 30 dies at tt, extracted |
| make crossings | doc/crossings.csv, the corner crossings below |
| make plots | doc/curves.png from fresh trim runs, doc/calibration.png from a fresh calibration run, doc/trim_map.png from doc/trim_map.csv, and doc/layout.png |

## Layout of the repository

| folder | contents |
|---|---|
| xschem | cells: lna_core, rf_bank, bias_mirror, replica_sensor, sense_mux, and eisel_core over the first three |
| layout | the Magic script of eisel_core, its GDS device count and its picture |
| spice | eisel_top, the hand-written top level |
| rtl, synth | eisel_ctrl in SystemVerilog and its Yosys script |
| flow | the OpenROAD flow's design configuration and constraints for eisel_ctrl, and the script that runs it |
| benches | the sign-off benches and the crossing corners |
| eisel | Python measurement code: raw files, NF, S11, balance, stability, loops, transients, two-tone, netlist edits, the bench circuit, the die machinery, the tester's readout and die sessions, the calibration model |
| model | the committed calibration network, generated by make model |
| tests | pytest cases; tests/cases holds the decks they simulate, tests/logic the Icarus testbenches of eisel_ctrl, tests/faults the planted faults |
| tools | wire-load estimate, logic netlister, plot scripts, figure collector |
| signoff | the configurations, the locked limits copies and the pending list |
| doc | datasheet, design review, design failures, trim map, mismatch, spread, crossings, plots |

## Benches

| bench | configuration | prints |
|---|---|---|
| trim | main, schematic | the ten sensor voltages at 27 C and 1.8 V, readings_in_range and range_margin_mv (the smallest distance of any reading inside its training range widened by 1 mV), the code that the committed network picks, the model's gain error at the test condition with that code, then gain_db, nf_db, s11_db, the output balance, power_mw and each device's part of the noise factor at the corner |
| calibration | main, tt | 500 training dies and 15 kit-corner dies (tt, ss, ff, fs and sf, each with nominal, high and low passives) at five codes and 60 held-out dies at 25 codes, each die's cost, the retrained network, fom_gain, pick_pass_pct and gain_error_db (the worse of the retrained and the committed network), each network's figures, the FoM at each code and a codes-only FoM |
| top | main | gain_db of the whole circuit in transient with a -40 dBm tone; the feedback bank at all five RF codes set through the logic, as the span from code 0 to 4 and the largest error of a code's ratio to code 2 (rf_step_error_pct) |
| stability | main | mu_min over 10 MHz to 20 GHz and mu_min_below_band over 1 kHz to 10 MHz, at all 25 codes, with the mixer load on both outputs |
| startup | main | settle_us after a 1 us supply ramp, with the sensor on, against the operating point |
| iip3 | main | iip3_dbm from a two-tone transient at 490 and 510 MHz |
| kick | main | how fast a current kick at RFIN and OUTN dies, at codes 0 and 4; no row, run at ss_cold and ff_cold |
| logic | main | failures of the RTL and the gate netlist against a reference over all 2048 words of the 11 input bits, counted as distinct words applied, and unknown_outputs, the output bits unknown at any instant from 1 ps after the inputs are driven from unknown; Icarus, no corner |
| spread | main | the die machinery's own checks, then gain, NF and S11 over 30 dies and a linear fit of gain from the sensor; no row |
| core | drawn core | gain_db of eisel_core alone into the mixer load |
| resistors | drawn core | resistor_differences, the sizes (model, width, length, body net) whose unit count differs between the extracted core and the schematic, in each group of resistors between nets that both name |
| loops | schematic | the phase or gain margin of the gm-boost, bank and self-bias loops at codes 0, 2 and 4 |
| headroom | schematic | each core and sensor transistor's margin above saturation at bias codes 0, 2 and 4 |
| rf_bank | schematic | rf_step_error_pct, the feedback bank at each code against code 2 |
| sensor | schematic | each sensor node beside its core node, and the sensor's current with SENSE_EN low from a transient |
| trim_map | main | gain, NF and S11 at all 25 codes; no row, run by make trim-map |
| flow | main, once | drc_violations after detailed routing, the worst of setup and hold slack of eisel_ctrl at the slow and fast Liberty corners, each timed alone on the routed block, and the failures and unknown outputs of the logic bench's two testbenches on the routed netlist (6_final.v) |

## Planted faults

| fault | configuration | slip | caught by |
|---|---|---|---|
| tests/faults/mirror_base_length.patch | main | the mirror's base leg at L 0.4 um where the rest are at 4 um | power row |
| tests/faults/mux_channels_swapped.patch | main | mux channels 7 and 8 wired to each other's sensor nodes | readings_in_range row |
| tests/faults/rf_rows_swapped.patch | main | RF codes 1 and 3 swapped in the decoder's table | logic_bench row |
| tests/faults/cfb_plates_swapped.patch | drawn core | CFB's plates swapped in the layout script | LVS |

## Crossing runs

`make crossings` runs trim, top, stability and startup on the extracted core, and headroom, loops, rf_bank and sensor on the schematic, once, outside CI, at the crossings that the locked corners leave out, and writes doc/crossings.csv. Slow and cold is the locked ss_cold. The crossings are fast and hot at 1.62 V with low and with high passives, slow and cold with low passives, fast and cold with low passives, typical transistors with high and with low passives, the kit's fs and sf files at -40 C and at 85 C with 1.62 V, and fast and hot at 1.98 V. The trim bench applies the code that the committed network picks. The same target runs the trim bench alone with IREF at 90 and 110 uA at ss_hot and ff_cold.

In the run at commit 4b2e57b, over the eleven crossings, gain is 18.7 to 20.8 dB, NF 2.26 to 3.93 dB, S11 at most -14.2 dB, mu at least 1.177 (1 kHz to 20 GHz), start-up at most 1.78 us, the phase error at most 8.1 degrees, the loop margin at least 68.2 degrees, the bank's step error at most 0.88% (schematic) and 0.76% through the logic, and the sensor's tracking at most 12.8 mV. Every reading lies in the training range, and the model's gain error is at most 0.12 dB. The stability bench at fast and hot with high passives was stopped by the kernel for lack of memory (ngspice holds about 3.6 GB there, and the machine also ran make mismatch and a CI run), and was rerun alone (its figure is in this paragraph, not in doc/crossings.csv). Four own rows miss, and each stands in signoff/pending:

- Headroom is 0.060 V at fs, -40 C and 0.057 V at ff, 85 C, 1.98 V, against 0.1 V (schematic).
- The sensor draws 1.415 uA with SENSE_EN low at ff, 85 C, 1.98 V, against 1 uA (schematic).
- The amplitude imbalance is 1.60 dB at fast and cold with low passives, against 1.5 dB (extracted).
- readings_in_range is 0 at three of the four IREF crossings, where the readings leave the training range by up to 12.6 mV beyond its 1 mV margin (extracted). The RF rows hold at both ends of IREF's tolerance.

## Not done yet

Every row of the specification is built. The open items stand in signoff/pending: the headroom and the sensor's off current at the two crossings that the schematic configuration now holds, the balance crossing, the IREF crossings' readings, and two of 100 mismatch samples at tt that read outside the training range (make mismatch). A cascode bias that follows one threshold and a sensor power-down that holds no node against the idle mux are the circuit changes that these need, and both change the drawn core.
