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

Every figure of the table comes from `.ci/run` on a clean clone of commit 80a9644, in which all three configurations ended SIGNOFF PASS. The main configuration (`signoff run signoff/eisel.toml`) has the core extracted from its layout (capacitance only, no wire resistance) and the mirror, mux and logic as schematics with estimated wire loads, at the four locked corners (tt at 1.8 V and 27 C; ss_cold at 1.62 V, -40 C, high R and C; ss_hot at 1.62 V, 85 C, low R and C; ff_cold at 1.98 V, -40 C, high R and C). The schematic configuration runs at those four and at five more (the kit's fs and sf files at -40 C and 85 C with 1.62 V, and ff at 85 C and 1.98 V). The trim bench applies the code that the committed calibration network (model/network.txt) picks from the sensor's readings at each corner and mismatch sample.

| row | limit | tt | worst over the corners | source |
|---|---|---|---|---|
| transducer gain at 1 GHz | at least 13 dB | 20.28 dB | 18.96 dB (ss_hot) | extracted, trim bench |
| NF at 1 GHz, from .noise | at most 5 dB | 2.99 dB | 4.01 dB (ss_hot) | extracted, trim bench |
| S11, 0.1 to 1 GHz | at most -7 dB | -20.8 dB | -14.3 dB (ff_cold) | extracted, trim bench |
| power, sensor off | at most 20 mW | 10.17 mW | 11.63 mW (ff_cold) | extracted, trim bench |
| gain, NF, S11 over 8 mismatch samples (worst) | as above | 20.15 dB, 3.03 dB, -18.8 dB | | extracted, trim bench |
| gain-prediction FoM, 60 held-out dies at 25 codes | at most 0.5 | 0.151 | | model, calibration bench |
| held-out dies that also pass with the picked code | at least 90% | 100% | | model, calibration bench |
| largest predicted against simulated gain, held-out dies at their picked codes | at most 0.5 dB | 0.314 dB | | model, calibration bench |
| whole circuit in transient, gain at 1 GHz | at least 13 dB | 20.27 dB | 18.95 dB (ss_hot) | extracted, top bench |
| stability, mu from 10 MHz to 20 GHz, 25 codes | at least 1 | 1.1985 | 1.1785 (ss_hot) | extracted, stability bench |
| start-up after a 1 us ramp | at most 5 us | 1.23 us | 2.01 us (ss_cold) | extracted, startup bench |
| IIP3 at 500 MHz (stretch), not met | at least -8 dBm | -9.25 dBm | | extracted, iip3 bench |
| IM3 growth from -45 to -40 dBm a tone, where IIP3 is read (own row) | 2.9 to 3.1 dB per dB | 2.99 dB per dB | | extracted, iip3 bench |
| IIP3 change when the 10 ps step is halved (own row) | at most 0.1 dB | 0.005 dB | | extracted, iip3 bench |
| drawn core alone, gain at 1 GHz | at least 13 dB | 20.28 dB | 18.98 dB (ss_hot) | extracted, core bench (`signoff run signoff/eisel_core.toml`) |
| readings inside the training range (own rows) | 1 at every corner and sample | 1 | 1 | extracted, trim bench |
| model gain error at the test condition, picked code (own rows) | at most 0.5 dB | 0.023 dB | 0.276 dB (ss_hot) | model and extracted, trim bench |
| NF target (own row) | at most 4.3 dB | 2.99 dB | 4.01 dB (ss_hot) | extracted, trim bench |
| output amplitude imbalance at 1 GHz (own row) | at most 1.5 dB | 0.44 dB | 1.38 dB (ff_cold) | extracted, trim bench |
| output phase error at 1 GHz (own row) | at most 10 degrees | 6.9 degrees | 8.6 degrees (ss_cold) | extracted, trim bench |
| feedback trim direction through the logic (own row) | span at least 1.5 | 1.86 | 1.85 (ss_hot) | extracted, top bench |
| feedback bank ratio of each RF code to code 2 through the logic (own row) | at most 2% | 0.23% | 0.84% (ss_hot) | extracted, top bench |
| stability, mu from 1 kHz to 10 MHz (own row) | at least 1 | 1.1948 | 1.1757 (ss_hot) | extracted, stability bench |
| smallest loop phase margin, codes 0, 2, 4, with the cascode bias servos (own row) | at least 45 degrees | 63.2 degrees | 56.5 degrees (ss_hot, the sensor's servo), nine corners | schematic, loops bench (`signoff run signoff/eisel_schematic.toml`); on the extracted core the sensor's servo does not hold the row (below) |
| smallest margin above saturation, codes 0, 2, 4 (own row) | at least 0.1 V | 0.204 V | 0.108 V (fs, -40 C, 1.62 V), nine corners | schematic, headroom bench |
| feedback bank step error at 1 GHz (own row) | at most 2% | 0.46% | 1.02% (ss_cold), nine corners | schematic, rf_bank bench |
| current that SENSE_EN low leaves in the sensor, mirror and mux (own row) | at most 1 uA | 0.004 uA | 0.382 uA (ff, 85 C, 1.98 V), nine corners | schematic, sensor bench |
| sensor node against its core node (own row) | at most 20 mV | 13.6 mV | 15.4 mV (sf, -40 C, 1.62 V), nine corners | schematic, sensor bench |
| eisel_ctrl against its reference, RTL and gate netlist, 2048 vectors (every word of the 11 input bits) | no failure | 0 failures | | logic bench, Icarus |
| output bits still unknown once the inputs are driven, RTL and gate netlist | none | 0 | | logic bench, Icarus |
| eisel_ctrl routed, detailed-route DRC violations | 0 | 0 | | flow bench (`signoff sim signoff/eisel.toml flow --corner tt`) |
| eisel_ctrl worst setup or hold slack at ss_n40C_1v60 Liberty, 5% derate | at least 0 ns | 0.638 ns (hold) | | flow bench |
| eisel_ctrl worst setup or hold slack at ff_n40C_1v95 Liberty, 5% derate | at least 0 ns | 0.223 ns (hold) | | flow bench |
| routed eisel_ctrl (6_final.v) against its reference, and its unknown outputs after reset (own rows) | none | 0, 0 | | flow bench, Icarus |

IIP3 is read where IM3 grows 3 dB for each dB of tone power, with two tones at 490 and 510 MHz of -40 dBm each, and misses the stretch row, which gates nothing. The loops bench runs on the schematic. On the extracted core the sensor's cascode bias servo fails the 45-degree row at tt and at ss_hot, and rings before it settles, while the core's servo holds the row (datasheet, section Stability, and signoff/pending).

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

The calibration bench is the longest part of CI. Its cost was measured die by die, and the bench prints it on every run. The figures are from `make model` under `taskset -c 2-7` (six workers) at commit f24bb26:

| dies | codes each | one die, median | worker-seconds |
|---|---|---|---|
| 60 held-out | 25 | 65.6 s | 4041 |
| 500 training and 15 kit-corner | 5 | 24.8 s | 13114 |

The two medians fit about 15 s for the netlist and the ten operating points of the readout and about 2 s for each code (two operating points, a 21-point AC sweep and one noise point). The whole bench took 2870 s of wall time. Since the cascode bias servo went in, most operating points fail direct Newton iteration and converge by gmin stepping, which made a die about 1.5 times dearer on one idle core even with ``.option noopiter`` (design failures, section Operating points twice as slow with the new cascode bias), and six workers share the memory bandwidth. On two cores those 17155 worker-seconds would take about 140 minutes, over the bench's 90-minute limit in signoff/eisel.toml. In the CI run at commit 80a9644 (8 workers) the same bench took 1091 s of wall time, with medians of 9.6 s (five codes) and 61.3 s (25 codes), 8708 worker-seconds in all, about half of make model's, so on two cores its dies alone would take about 73 minutes. Neither was run on two cores, so whether CI holds the limit there is not known.

### Status

`.ci/run` on a clean clone of commit 80a9644 with an empty HOME (next to ../shared, so the lock was compared) took 1289 s on this machine's 8 cores. It installed the packages into .venv, built everything and passed 559 tests. `signoff run signoff/eisel.toml` passed the lock, all 33 spec items and its three planted faults, and printed the IIP3 stretch row as missed. `signoff run signoff/eisel_core.toml` passed the lock, extraction, LVS, DRC, its three spec items (the core gain and resistor_sizes rows among them) and both planted faults. `signoff run signoff/eisel_schematic.toml` met its five rows at nine corners. All three ended SIGNOFF PASS.

Runs outside CI, whose results are committed:

| target | writes |
|---|---|
| make model | model/network.txt, the calibration network retrained by the calibration bench on fresh dies |
| make trim-map | doc/trim_map.csv, 25 codes at the four corners, extracted |
| make mismatch | doc/mismatch.csv, the trim bench over 100 fixed-seed mismatch samples at tt, extracted |
| make spread | doc/spread.csv, the die machinery's checks and 30 dies at tt, extracted |
| make crossings | doc/crossings.csv, the corner crossings below |
| make plots | doc/curves.png from fresh trim runs, doc/calibration.png from the calibration run that make model left (it refuses to run without one that trained model/network.txt), doc/trim_map.png from doc/trim_map.csv, and doc/layout.png |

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
| trim | main, schematic | the ten sensor voltages at 27 C and 1.8 V at the tester's IREF (corner parameter tester_iref, 100 uA otherwise), readings_in_range and range_margin_mv (the smallest distance of any reading inside its training range widened by 1 mV), the code that the committed network picks, the model's gain error at the test condition with that code, then, at the operating IREF (parameter iref), gain_db, nf_db, s11_db, the output balance, power_mw and each device's part of the noise factor at the corner |
| calibration | main, tt | 500 training dies and 15 kit-corner dies (tt, ss, ff, fs and sf, each with nominal, high and low passives) at five codes and 60 held-out dies at 25 codes, each die's cost, the retrained network, fom_gain, pick_pass_pct and gain_error_db (the worse of the retrained and the committed network), each network's figures, the FoM at each code and a codes-only FoM |
| top | main | gain_db of the whole circuit in transient with a -40 dBm tone; the feedback bank at all five RF codes set through the logic, as the span from code 0 to 4 and the largest error of a code's ratio to code 2 (rf_step_error_pct) |
| stability | main | mu_min over 10 MHz to 20 GHz and mu_min_below_band over 1 kHz to 10 MHz, at all 25 codes, with the mixer load on both outputs |
| startup | main | settle_us after a 1 us supply ramp, with the sensor on, against the operating point |
| iip3 | main | iip3_dbm from a two-tone transient at 490 and 510 MHz with -40 dBm a tone, iip3_lower_level_dbm and im3_growth (dB of IM3 per dB of tone power) from a second run at -45 dBm, and iip3_half_step_change_db, how far the intercept moves when a third run halves the 10 ps step |
| kick | main | how fast a current kick at RFIN and OUTN dies, at codes 0 and 4; no row, run at ss_cold and ff_cold |
| logic | main | failures of the RTL and the gate netlist against a reference over all 2048 words of the 11 input bits, counted as distinct words applied, and unknown_outputs, the output bits unknown at any instant from 1 ps after the inputs are driven from unknown; Icarus, no corner |
| spread | main | the die machinery's own checks, then gain, NF and S11 over 30 dies and a linear fit of gain from the sensor; no row |
| core | drawn core | gain_db of eisel_core alone into the mixer load |
| resistors | drawn core | resistor_differences, the sizes (model, width, length, body net) whose unit count differs between the extracted core and the schematic, in each group of resistors between nets that both name |
| loops | schematic | the phase or gain margin of the gm-boost, bank and self-bias loops and of the cascode bias servo in the core and in the sensor, at codes 0, 2 and 4 with the sensor on |
| headroom | schematic | each core and sensor transistor's margin above saturation at bias codes 0, 2 and 4 |
| rf_bank | schematic | rf_step_error_pct, the feedback bank at each code against code 2 |
| sensor | schematic | each sensor node beside its core node, and the current with SENSE_EN low from a transient, in all and by path (the sensor's VDD pin, its strings through the header, MPOFF, the mux and the mirror) |
| trim_map | main | gain, NF and S11 at all 25 codes; no row, run by make trim-map |
| flow | main, once | drc_violations after detailed routing, the worst of setup and hold slack of eisel_ctrl at the slow and fast Liberty corners, each timed alone on the routed block, and the failures and unknown outputs of the logic bench's two testbenches on the routed netlist (6_final.v) |

## Planted faults

| fault | configuration | slip | caught by |
|---|---|---|---|
| tests/faults/mirror_base_length.patch | main | the mirror's base leg at L 0.4 um where the rest are at 4 um | power row |
| tests/faults/mux_channels_swapped.patch | main | mux channels 7 and 8 wired to each other's sensor nodes | readings_in_range row |
| tests/faults/rf_rows_swapped.patch | main | RF codes 1 and 3 swapped in the decoder's table | logic_bench row |
| tests/faults/cfb_plates_swapped.patch | drawn core | CFB's plates swapped in the layout script | LVS |
| tests/faults/rcs_drawn_long.patch | drawn core | RCS drawn at 30.2 um against 30 um, which LVS passes | resistor_sizes row |

## Crossing runs

`make crossings` runs trim, top, stability and startup on the extracted core once, outside CI, at the crossings that the locked corners leave out, and writes doc/crossings.csv. Slow and cold is the locked ss_cold. The crossings are fast and hot at 1.62 V with low and with high passives, slow and cold with low passives, fast and cold with low passives, typical transistors with high and with low passives, the kit's fs and sf files at -40 C and at 85 C with 1.62 V, and fast and hot at 1.98 V. The schematic benches (headroom, loops, rf_bank and sensor) run at the six passive crossings, because the schematic configuration judges the other five in CI. The trim bench applies the code that the committed network picks. The same target runs the trim bench alone at ss_hot and ff_cold at the eight pairings of the tester's IREF at 99 and 103 uA (the ends of its tolerance, datasheet section Test procedure) with the operating IREF at 90 and 110 uA.

In the run at commit f24bb26, over the eleven crossings, gain is 18.7 to 20.8 dB, NF 2.26 to 3.94 dB, S11 at most -13.8 dB, start-up at most 1.60 us, the phase error at most 8.0 degrees, the bank's step error at most 0.75% through the logic, and the model's gain error at most 0.28 dB, with every reading in the training range. At the six passive crossings on the schematic, headroom is at least 0.139 V, the loop margin at least 59.7 degrees, the bank's step error at most 0.88%, the sensor's off current at most 0.46 uA and its tracking at most 14.1 mV. The stability bench ran at four crossings, with mu at least 1.181 from 10 MHz to 20 GHz and 1.177 from 1 kHz to 10 MHz (both at fs, 85 C). At the other seven the kernel stopped it for lack of memory (ngspice holds about 3.6 GB there, and make mismatch ran beside it), and it was not rerun. At the eight IREF pairings every reading stays in range, gain is at least 18.6 dB and NF at most 4.17 dB. Three own rows miss, and each stands in signoff/pending:

- The amplitude imbalance is 2.00 dB at fast and cold with low passives, against 1.5 dB (extracted).
- The model's gain error is 0.537 and 0.809 dB at ss_hot with the operating IREF at 90 uA, because the network predicts the die at 100 uA (extracted).
- The amplitude imbalance is 1.533 and 1.547 dB at ff_cold with the operating IREF at 110 uA (extracted).

## Not done yet

Every row of the specification is built. The open items stand in signoff/pending: the IIP3 stretch row (-9.25 dBm against -8 dBm), the sensor's cascode bias servo on the extracted core (under 45 degrees of phase margin at tt and ss_hot), the balance crossing at fast and cold with low passives, the model's gain error and the balance at two of the eight IREF pairings, and the tool row for LVS, which passes a resistor drawn in another count of units or within 1% of its length (the resistor_sizes row of the drawn core stands in). The drawn core is the present table-driven script with the new devices added, and its redraw is the next step.
