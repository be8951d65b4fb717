Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who got only the requirements and the plan. A second reading of the plan against the requirements followed, and the as-built changes to the plan got the same review once the schematic worked at every corner. The tables keep each failing case, its severity, the fix or the reason for none, and the test or run that covers it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - failing case
     - severity
     - fix
     - covered by
   * - The common-gate current sink injects its channel noise at RFIN with nothing to cancel it, adding 0.9 to 1.3 to the noise factor.
     - high
     - Sink through R_T (res_high_po). R_T is 1 kohm as built, and its part of the noise factor is 0.050 at tt.
     - nf rows; the trim bench lists each device's part
   * - A cross-coupled PMOS in branch P has no path to RFIN and multiplies branch N's noise into OUTP.
     - high
     - MP2 and its cascode are removed. OUTN drives MN2's gate through C3 (gm boost), and R_P is branch P's load.
     - nf rows; noise parts in the trim bench
   * - Equal branch gains leave a residue of MN2's noise once RF supplies part of the match.
     - medium
     - The branch gains were set by simulation with RF in place (RLN at 160 ohm sets A_N). MN2's part is 0.043 at tt.
     - trim bench noise parts at tt, under 0.05
   * - A bank between OUTN and CFB leaves its NMOS switches nearly off at 0.9 to 1.2 V.
     - medium
     - The order is OUTN, CFB, bank, RFIN, so the switches see RFIN's 0.3 V.
     - rf_bank bench (rf_step row); the step accuracy at 1 GHz is still open
   * - At ss, 1.62 V, -40 C the self-biased PMOS stacks starve the NMOS devices of headroom.
     - high
     - MN1 is the self-biased device and MP1 takes VBP. As built, every core and sensor device is saturated at ss_cold, and four sit 0.10 to 0.145 V above saturation (listed in the design failures).
     - headroom bench at ss_cold; startup and top rows at ss_cold
   * - The trim moves gain less than the plan said and barely moves NF, so no code recovers an NF miss.
     - medium
     - NF holds its margin without trim (3.85 dB at worst on the schematic with the nominal code).
     - the trim map over all 25 codes at the four corners (datasheet, section Trim map)
   * - The network trained at 27 C and 1.8 V would read the sensor at each corner's supply and temperature.
     - high
     - The trim bench reads the sensor at 27 C and 1.8 V with the corner's process.
     - trim bench at every corner; the range flag test comes with the network
   * - Passive corners moved with the transistors, and fast and hot at low supply was not run.
     - medium
     - ss_hot has low R and C, ss_cold and ff_cold high. The other crossings are run once by make crossings.
     - locked corners; doc/crossings.csv
   * - The pick rule can return no code.
     - medium
     - Pick the code with the largest smallest predicted margin, which always returns one.
     - not yet built: a pytest case with no code that clears the rows
   * - CI time rested on an unmeasured calibration cost.
     - medium
     - One ngspice session per die that alters the codes.
     - not yet built: the calibration bench's run time in the README

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - failing case
     - severity
     - fix
     - covered by
   * - The only configuration is of kind models, which never runs DRC, LVS or the extracted netlist. A drawn core with a DRC error, a swapped cascode or enough wiring at OUTN to cost 10 dB of gain would still pass every RF row.
     - high
     - A second configuration of kind analog for the drawn core, bank and sensor, running trim and iip3 on the extracted netlist against the same limits.
     - the configuration of kind analog for the drawn core (DRC, LVS, extraction and its gain row); every locked row runs on the extracted core
   * - The bank's segments are shorted by closed switches, so a decoder that drives n lines high for RF code n gives 0.7 RF at code 4. Only gain, which has margin, would notice.
     - medium
     - eisel_ctrl closes 4-n switches for code n (code 0 gives 0.7 RF, code 4 gives 1.3 RF), as the exhaustive Icarus test checks.
     - rf_trim_direction row: the bank's resistance at code 4 over code 0, set through the logic pins in the top bench (1.90 at tt; a reversed decoder gives about 0.54)
   * - The calibration rows would score a network retrained in CI rather than the committed one, so a stale committed network could ship with every row met.
     - medium
     - The calibration bench will also score the committed network on the fresh held-out dies and print the worse result.
     - not yet built (calibration, on the pending list with this rule)

Review of the as-built changes
------------------------------

The changes were a shunt load at OUTN (RLN with CLN), the common-gate device at 0.3 mA with R_T at 1 kohm, a resistive divider for VCP, larger bias resistors and coupling caps, and the trim bench's two sessions on one netlist text. The review read the netlists and benches, worked each case on paper, and confirmed each finding with its own ngspice runs. The paper work is not kept.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - failing case
     - severity
     - fix
     - covered by
   * - The start-up bench took its final values from the end of an 8 us run, while the bench's 1 uF DC block took almost a millisecond to charge. At ss_cold the supply current was 4.8% off its operating point when the bench reported 1.96 us.
     - high
     - Final values come from an operating point at the same corner, RFIN is watched too, and the bench DC block is 1 nF.
     - startup row (2.31 us at worst)
   * - Raising the bias resistors to 120 kohm only moved the negative input resistance below 10 MHz. mu was -0.9998 near 1 MHz at every corner.
     - medium
     - RB1 at 11 kohm. The stability bench sweeps from 1 kHz.
     - stability_below_band row (1.0001 at every corner)
   * - At ff and 85 C, MPBC leaves saturation (-0.03 V at 1.62 V and -0.26 V at 1.98 V, code 2), so MPB and MP1 see different drain voltages and branch N draws 19% more than 36 times I_BIAS at 1.98 V.
     - low
     - VCP now comes from two PMOS diodes below VDD with a code-tracking drop (MPD1, MPD2, RCP, MNK), and MPBC is wider (see the review of the first cut).
     - headroom row at bias codes 0, 2 and 4; the crossing runs at ff, 85 C and 1.62 V
   * - At ss_cold with bias code 4, MPG, MP1 and MPB sit 0.046, 0.062 and 0.094 V above saturation, and at ss_hot with code 0 MN1 sits 0.050 V above it.
     - low
     - The headroom bench runs bias codes 0, 2 and 4, and the cascode biases track the bias current (see the review of the first cut).
     - headroom row (schematic configuration)
   * - The trim moves NF by about 1 dB at ss_hot (4.62 dB at codes 0 and 0, 3.63 dB at codes 4 and 0), against the plan's claim that it barely moves NF.
     - low
     - The pick rule keeps NF margin at the picked code. The network sees only 27 C readings, so NF must hold at every legal code or the pick must be bounded.
     - the trim map over 25 codes on the extracted core, whose guard band keeps ten codes with low bias out of the pick; nf_target row at the picked code

Not confirmed by the review, and kept as cases to check: a single 1 um finger for the sensor's MNB moves OUTP_s by 0.1 V between two mismatch seeds, which could cost gain FoM; one die at 25 codes costs about 5.5 s, so 560 dies take about 51 CPU minutes; and the two-port mu does not cover a termination on one output alone or in common mode. The die cost was later measured at 4.0 s on the schematic and 27.4 s on the extracted core, and the gain FoM was later found to be limited by how the sensor reads the resistor, not by MNB (see the design failures, sections Calibration dies on the extracted core and Model gain error at a mismatch sample).

Review of the first cut
-----------------------

The first cut was read as a whole: netlists and operating points at tt, the benches, a transient of the top bench, 49 deliberate changes to the measurement code, and an independent deck that reproduced gain, NF, S11 and power at tt within 0.04 dB on the same models.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - failing case
     - severity
     - fix
     - covered by
   * - mu was 1/abs(S22) of the stability bench's 1 Mohm output returns (abs(S12) about 1e-3). The 1.0001 below the band was the bench resistor read back, the 1.017 sat at the 10.013 MHz edge of the sweep, and no internal loop was tested.
     - high
     - The two-port keeps the mixer load on both outputs and is swept from 1 kHz to 20 GHz, with single-ended and common-mode forms printed beside it. Loop probes (Middlebrook and Tian) split branch N's output for the gm-boost, bank and self-bias loops at the nine pairs of codes 0, 2 and 4. Current kicks at RFIN and OUTN.
     - stability and stability_below_band rows; loop_margin row (schematic configuration); kick bench at ss_cold and ff_cold
   * - All 17 deliberate changes to the arithmetic in the benches survived (worst S11 taken as best, largest mu, largest headroom, settling at the first sample outside the band, gain referred to the whole EMF, NF at 27 C everywhere, a single-ended output, the two-tone EMF dropped).
     - high
     - The arithmetic lives in the eisel package, with known-answer tests that catch a factor of 2, a swapped sign or edge, and unequal values in both orders wherever a worst is picked. The benches only call it.
     - pytest; 31 of 32 deliberate changes to a scratch copy fail a test, and the one that passes is the same phase wrap written another way
   * - Failures read as good figures. A NaN input impedance gave S11 = -100 dB, a NaN mu at one code was skipped, ngspice's "no such command" passed a run, printed values could be NaN, a measure past the end of a run printed 0, and line replacement matched substrings.
     - high
     - Finite checks where each value is made, ngspice's error lines for unknown commands, alters and parameters, a check of each measure's window, and replacement of exactly one whole line.
     - pytest with garbled inputs and one error deck for each case in tests/cases
   * - An ngspice note on stderr cut a printed value in two (found while the above was fixed, at ff_cold).
     - medium
     - stdout and stderr are captured apart.
     - pytest with a stand-in ngspice
   * - The replica sensor was not a faithful copy. Its bias devices used 2.5 um fingers where the core used 5 um (MND 2 against 4 um, MPG 1.25 against 5 um), its branch N ran 8% under a quarter of the core and its MN2 7% over, and its VCP divider drew 32.6 uA with SENSE_EN low.
     - high
     - Every sensor device has its core device's finger width and length. The signal path is a quarter copy, the bias chains whole or half copies with their currents to match, and the resistor strings are the core's units in series. SENSE_EN low opens the strings' supply and ground in the mirror and holds VBP_S at VDD.
     - sensor_tracking and sensor_off_current rows (schematic configuration, four corners); the sensor-beside-core table in the datasheet
   * - OUTP and OUTN were 4.7 dB and 172 degrees apart at 1 GHz, so the common mode was about 27% of the differential output.
     - medium
     - The branches were retuned for balance (R_T 2 kohm, R_P 1 kohm, RLN 116 ohm, RF 1.22 kohm at code 2), which gives up exact cancelling of MN2's noise. A denser MNB holds MN2's gm over temperature.
     - balance_amplitude and balance_phase rows on the extracted core, nf_target row
   * - On the extracted core the phase error of OUTP against OUTN was 11.2 to 14.3 degrees (24.7 to 27.3 with the first drawing), because the bottom plates of COP load OUTP, whose node sees R_P with the mixer (found after the fix above).
     - medium
     - The RF nets were redrawn short in the channels beside branch N, and COP is 2.8 pF, whose series reactance offsets the lag. The phase error is 5.2 to 8.6 degrees.
     - balance_phase row on the extracted core
   * - Lone via pads on the unrouted middle straps of the redrawn stacks broke the metal 3 minimum area (45 errors in Magic, 15 in KLayout's deck; found while the core was redrawn).
     - medium
     - Pads are drawn only where a stub leaves the strap.
     - the drc check of the drawn core's configuration
   * - Headroom at codes that the pick can choose: MPG 0.046 V and MP1 0.063 V above saturation at ss_cold and code 4, MPBC out of saturation at ff, 85 C and 1.62 V.
     - medium
     - The PMOS cascode bias tracks the threshold and the bias code, the NMOS cascode bias follows the supply, and MP1C and MPBC are wider.
     - headroom row at bias codes 0, 2 and 4 (schematic configuration); the crossing runs at ff, 85 C and 1.62 V
   * - Uneven margins: 22.6 dB of gain against 13, while NF reached 4.67 dB at ss_hot with codes 0 and 0, S11 -8.05 dB at ff_cold with codes 4 and 0, and IIP3 -7.3 dBm.
     - low
     - Branch N at 4.8 mA with a lower R_P, which spends gain on NF, S11 and IIP3.
     - gain, nf, s11 and iip3 rows; the trim map over 25 codes
   * - The feedback bank's codes were off by up to 7.1% at 1 GHz (ff_cold), because each segment was trimmed for the on-resistance of the switch across it.
     - medium
     - Ten equal resistor units, with RFIN reached through tap switches of one size, so the codes no longer lean on a trimmed segment.
     - rf_step row (schematic configuration)

Review of the plan for corners, layout and the model
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - failing case
     - severity
     - fix
     - covered by
   * - The kit's mc section draws its process terms for each device, and signoff's header carries no global variation and fixes the seed first, so dies would be identical or mismatch alone.
     - high
     - Each die's global parameters are drawn in Python from the die's seed and written as numbers in place of the kit's parameter files, ahead of the model files, with MC_MM_SWITCH=1 and the die's own seed.
     - the spread bench's own checks: identical devices on one die equal without mismatch, dies at three sigma equal to the kit's corners, check dies inside the corners, two seeds two dies; pytest cases on a made-up kit
   * - The extraction is one flat subcircuit with renumbered devices, so headroom, loop probes, the bank bench and the sensor bench cannot run on it.
     - high
     - A third configuration, eisel_schematic, holds those benches and their rows on the schematic cells with estimated wire loads. The start-up and top benches name core nets by the extraction's flat names.
     - the schematic configuration's rows, run by CI
   * - A fault patched into the schematic of a drawn block changes nothing that the rows simulate.
     - high
     - A fault in the drawn core patches the layout script and rebuilds it. A fault in the mirror or the mux patches its schematic alone.
     - the layout fault (CFB's plates swapped, caught by LVS) and the mirror fault (base leg at L 0.4 um, caught by the power row)
   * - The locked gain FoM pools all 25 codes, so the spread that the codes make sits in its denominator, and a network that reads nothing from the sensor can pass it.
     - medium
     - The calibration bench prints beside the pooled FoM the FoM at each code (spread over the held-out dies at that code) and the pooled FoM of a network that sees the two codes alone.
     - calibration bench: fom_gain, fom_gain_b0_r0 to fom_gain_b4_r4 and fom_gain_codes_only, on 60 held-out dies at 25 codes on the extracted core
   * - The pick knows the corners only through a trim map, which was made on the schematic.
     - medium
     - The trim map is made on the extracted core (make trim-map). The pick reads it and never returns a code that misses the gain or S11 limit or the NF target, or comes within a guard band of one (0.4 dB of gain, 0.15 dB of NF, 3 dB of S11), at any of the four corners.
     - pick tests that read the committed trim map and the committed network; the calibration bench and the trim bench apply the same exclusion
   * - A reading outside the range that the network was trained on would be extrapolated silently, and a shifted sensor would then crash a bench or pass it by chance.
     - medium
     - The pick flags any reading outside the training range, and the trim bench prints the flag as a figure with its own row (readings_in_range, at least 1, at every corner and mismatch sample) and still exits normally.
     - readings_in_range rows; the planted fault with two mux channels wired to each other's inputs, caught by that row
   * - A committed network that no longer fits the circuit (a circuit change without make model) would go unnoticed if the bench scored only the network that it retrains.
     - medium
     - The calibration bench scores the retrained and the committed network on the same freshly simulated held-out dies and prints the worse of the two for each locked figure.
     - calibration bench: fom_gain, pick_pass_pct and gain_error_db, each with its _retrained and _committed figures

Review of the calibrated IP
---------------------------

The IP was read as a design review: a clean-clone CI run, the layout and an extraction with wire resistance in a scratch configuration, operating points at the locked corners and at the fs, sf and fast-hot crossings, the logic and its routed netlist, 133 one-line changes to the measurement code, the datasheet, and the committed network on 40 dies with unused seeds. The rows below are the findings that the repairs took up. The layout findings and the trim's job are the next work and are not listed here.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - failing case
     - severity
     - fix
     - covered by
   * - The routed netlist of eisel_ctrl (29 logic cells and 31 port buffers from the flow's own synthesis) was simulated nowhere, and the top level simulated the project's own synthesis.
     - high
     - The flow bench runs the logic bench's two testbenches on the routed 6_final.v. Two output nets swapped in a scratch copy gave 1024 failures.
     - routed_function and routed_reset rows (0 and 0), flow bench
   * - A decoder row that leaves an output constant (a tie cell) stopped the logic netlister before it reached its tie branch.
     - medium
     - The open side of a tie cell is left unconnected before pin directions are read.
     - tests/test_logic_netlist.py
   * - The hold check could not fail, because the 2 ns port delays applied to min as well as max.
     - medium
     - The port delays bound max only, with min at 0. Hold now sets both slack rows (0.638 ns slow, 0.223 ns fast).
     - flow bench slack rows
   * - The order of the short bits was seen only by the model-error row (SHORT bus reversed: span 1.859, gain 19.68 dB).
     - medium
     - The top bench steps all five RF codes through the logic and compares each bank ratio to code 2 with its ideal. With the bus reversed the row reads 43%.
     - rf_trim_steps row, at most 2% (0.229% at tt)
   * - The exhaustive logic bench applied 2048 words twice and called them 4096 vectors.
     - low
     - The loop is sized from the 11 input bits and counts the distinct words applied (2048).
     - logic bench, tests/test_logic.py
   * - The reset test sampled once, so an X under 5 ns passed, and synthesis checked for loops only after mapping, so an inferred latch passed as gates.
     - medium
     - The reset test samples every output change after the drive. Synthesis refuses latch cells and runs its checks before mapping.
     - tests/test_logic.py with planted latch cases; logic bench unknown_outputs row
   * - pin_levels and alter_pins had no test, so a most-significant-bit-first reading survived.
     - medium
     - Every bias and RF code and every mux channel is run through the RTL in Icarus against the pins.
     - tests/test_top.py
   * - The die session had no test, formulas had moved back into the benches, and non-finite axes were accepted (37 of 133 one-line changes survived).
     - high
     - Session tests on two stand-in decks, formulas in the eisel package with known answers, non-finite values refused.
     - pytest; the rerun below (71 of 73 caught)
   * - The skewed process files and fast-hot at 1.98 V were never run. Headroom is 0.060 V at fs, -40 C (MP1C, code 4) and 0.057 V at ff, 85 C, 1.98 V (MPBC, code 0), on the schematic.
     - high
     - Not mended. The two corners now stand in the schematic configuration, and fs and sf at -40 C and 85 C are crossings. VCP follows two PMOS thresholds, and no sizing of the present generator met the row at every corner (best 0.067 V, design failures, section Cascode bias at the skewed corners).
     - headroom row in the schematic configuration at fs_cold and ff_hot_hv, pending
   * - With SENSE_EN low the mirror holds VR_S and VBP_S at VDD against the idle mux, whose grounded output leaks through channels 5 and 9. The sensor alone draws 1.415 uA at ff, 85 C, 1.98 V.
     - medium
     - Not mended. The corner stands in the schematic configuration, and the row does not yet count the mirror's switches and the mux.
     - sensor_off_current row at ff_hot_hv, pending
   * - IREF was ideal with no stated tolerance.
     - medium
     - IREF is settable per corner. At +-10% the trim bench on the extracted core holds gain, NF (and its 4.3 dB target), S11, balance and power at ss_hot and ff_cold, with the IREF pin at 0.730 to 0.758 V. The readings leave the training range at those four crossings, so the tester's IREF must be held tighter than 10%.
     - crossings ss_hot_iref_low and _high, ff_cold_iref_low and _high (make crossings)
   * - The range flag had 0.02 to 0.34 uV to spare at the corners, and an fs die read 9 mV outside the training range.
     - high
     - A reading may lie 1 mV beyond its training range (RANGE_MARGIN_V). The kit-corner dies of the training set now include fs and sf with each passive corner.
     - pytest range cases; range_margin_mv printed by the trim bench at every corner
   * - The calibration bench needed about 47 minutes on two cores against its own 30-minute limit.
     - medium
     - The kit-corner dies take five codes, the workers follow the cores the process may use, and the limit in signoff/eisel.toml is 90 minutes, about twice the time of a run under taskset -c 0,1 (README, section Commands).
     - calibration bench's die costs, printed each run
   * - OUTP_S is a linear function of RFIN_S over 40 dies (R squared 0.984), so one channel adds little.
     - low
     - Kept. Without it the gain network's FoM at each code moves within the fit's own scatter (0.331 to 0.522 without, 0.339 to 0.550 with, same dies). What the sensor misses is the capacitor draw, which no DC node of this sensor sees.
     - datasheet, section Calibration
   * - The crossing ff, -40 C, 1.98 V with low passives misses the balance row at 1.60 dB.
     - low
     - Left open for the redraw of the core's RF nets, which sets the load of COP's bottom plates on OUTP.
     - signoff/pending, make crossings
   * - The datasheet gave no output load, logic levels or power-down, and said that code n closes taps from 4 - n.
     - medium
     - An integration section and the corrected sentence.
     - datasheet, sections Integration and Trim codes

Rerun of the one-line changes to the measurement code
-----------------------------------------------------

After the review of the calibrated IP, the measurement code got its holes closed. The die session has its own tests on two small decks in tests/cases (a resistive stand-in whose gain, NF and S11 follow the code pins, with codes 3 and 1 against 1 and 3, and a stand-in mux whose reading tells the channel, supply and temperature apart). Every formula of the benches now lives in the eisel package with a known-answer test, and each bench only builds its deck and prints. The benches themselves are tested by running them against a stand-in for ngspice that reads their decks and writes raw files with known answers (tests/test_benches.py), except the spread bench. Every axis and vector that is not finite is refused, in the raw reader, point_at, mu_min, the loop margin, the settling and ring-down functions and the two-tone record. The range flag lets a reading lie up to 1 mV beyond its training range (RANGE_MARGIN_V), and the trim bench prints range_margin_mv beside readings_in_range.

We applied 73 one-line changes, one at a time, to a scratch copy of the worktree (eisel, benches, tests, the committed network and trim map), each followed by ``python3 -m pytest -q -x tests``. They cover the 37 kinds of survivor that the review named, at their new place where the formula moved into the package, and one change at the call site of each bench. A change counts as caught when pytest fails.

.. list-table::
   :header-rows: 1

   * - file
     - caught
     - equivalent
     - survived
   * - eisel/session.py
     - 12
     - 0
     - 0
   * - eisel/model.py
     - 13
     - 0
     - 0
   * - eisel/bench.py
     - 8
     - 0
     - 0
   * - eisel/transient.py
     - 8
     - 0
     - 0
   * - eisel/stability.py
     - 6
     - 0
     - 0
   * - eisel/loops.py
     - 6
     - 0
     - 0
   * - eisel/dies.py
     - 4
     - 0
     - 0
   * - eisel/twotone.py
     - 3
     - 1
     - 0
   * - eisel/rf.py
     - 3
     - 0
     - 0
   * - eisel/raw.py
     - 1
     - 0
     - 0
   * - benches (iip3, trim, startup, stability, kick, loops, trim_map)
     - 7
     - 0
     - 0
   * - benches/spread.py
     - 0
     - 0
     - 1

The equivalent change drops the finite check of the two-tone record, which scipy's cubic spline makes anyway (it refuses a time or value that is not finite). The survivor takes the spread bench's mean and sigma of NF and S11 from the gain. The spread bench has no row and no stand-in test, so it stays listed. The whole pytest run holds 436 cases and took 8.4 s.

Review of the circuit repairs
-----------------------------

The review of the plan to mend the circuit forced vcp from a source at the skewed corners, read the benches for what they probe, and applied 40 one-line changes of kinds that our own list did not hold to the measurement code. 35 of those were caught, 1 was equivalent and 4 survived. The table holds what it found and what was built.

.. list-table::
   :header-rows: 1
   :widths: 40 8 30 22

   * - failing case
     - severity
     - fix
     - covered by
   * - VDD - vcp followed two weak-inversion PMOS thresholds, so MP1C had 0.060 V at fs, -40 C, 1.62 V (code 4) and MPBC 0.057 V at ff, 85 C, 1.98 V (code 0), against 0.1 V. A sink transistor at vcp would take most of the 0.09 to 0.245 V window at fs and -40 C.
     - high
     - A servo holds a replica PMOS (MPC) at MPB's current density one threshold and its overdrive below a divider tap, and MPCO drives vcp against a resistor sink (RCS). The sensor holds the same devices. Six attempts are in the design failures (section Cascode bias at the skewed corners). The row now holds at 0.108 V or more at nine corners.
     - headroom row at nine corners in the schematic configuration
   * - fs_hot, sf_cold and sf_hot ran only under make crossings, whose misses do not fail, and fs_hot had limited both earlier attempts.
     - medium
     - The three corners joined benches/crossings_held_corners.toml, so the schematic configuration judges every row at nine corners in CI.
     - signoff/eisel_schematic.toml
   * - The headroom bench probes lna_core and replica_sensor only, so a generator device in bias_mirror would pass unseen.
     - medium
     - Every device of the new generator sits in lna_core and its copy in replica_sensor, and its sink is a resistor. The bench prints the margin of each of them (MPC, MNCD, MNCE, MPCL, MPCO).
     - headroom bench
   * - The new servo's copy in the sensor had no decoupling, and its loop showed 20.4 degrees of phase margin at 213 MHz at tt.
     - high
     - CDP_S (1 pF on VCP_S). The loops bench splits both servos at MPCO's gate with the sensor on, and the smallest margin of either is 56.5 degrees (ss_hot).
     - loop_margin row, loops bench
   * - With SENSE_EN low, 5.51 uA flowed at ff, 85 C, 1.98 V, and the new generator first raised it to 7.64 uA, because the sensor's MPCO drove its nodes from VDD. The rest leaked through MPOFF into the idle mux's PMOS switches and through the header.
     - medium
     - MPCO in the sensor takes its source from the header, the mux PMOS is W 96, L 0.2 um (NMOS W 26 um, to keep the reading at -40 C) and the header W 320, L 0.25 um. At most 0.382 uA at nine corners, and the sensor bench prints the current by path.
     - sensor_off_current row at nine corners
   * - The review's premise that LVS does not compare resistor sizes, so that a resized RCS would pass with the old length, was tried. LVS merges series units and allows 1% on the summed length, and compares no body terminal. RCS drawn at 35 um failed LVS, while RCS at 30.2 um, and RB2 drawn as three 40 um units against one of 120 um, passed it.
     - medium
     - The layout script draws every new device at its netlist size. A resistor_sizes row in signoff/eisel_core.toml counts every extracted unit by model, width, length and body net against the schematic, and its planted fault draws RCS at 30.2 um. The LVS limit stands in signoff/pending as a tool row.
     - resistor_sizes row and its fault; tests/test_resistors.py
   * - IREF at 90 or 110 uA took the readings out of the training range at ss_hot and ff_cold, the tester's tolerance on IREF was not stated, and the crossings set one IREF for the reading and for operation, so the sensor was never read at the tester's IREF with the core run at the far end of the SoC's +-10%.
     - medium
     - The trim bench reads the sensor at the tester's IREF (corner parameter tester_iref) and runs the picked code and the RF figures at the operating IREF (iref). A sweep of the tester's IREF at the four locked corners sets its tolerance at 99 to 103 uA. The eight pairings of those ends with 90 and 110 uA at ss_hot and ff_cold keep every reading in range, and miss the model gain error (0.537 and 0.809 dB at ss_hot with 90 uA) and the balance (1.533 and 1.547 dB at ff_cold with 110 uA).
     - benches/tester_iref.toml; make crossings; signoff/pending
   * - smallest_margin keyed on value instead of counted_deg would read a gain margin of 160.7 degrees at ss_hot, and both known answers order the margins the same way by either field.
     - medium
     - A known answer with a loop that never reaches 0 dB (counted as 160 degrees by its 3.1 dB gain margin) beside one with a 64 degree phase margin.
     - tests/test_loops.py
   * - The session's AC grid at 10 points a decade could only read S11 better, and no test held the grid.
     - low
     - A stand-in deck with a narrow S11 peak on a 20-a-decade point that the 10-a-decade grid skips.
     - tests/test_session.py
   * - The trim bench's power average from 0 s and the iip3 record from 3 ns passed, because no stand-in had a start-up transient.
     - low
     - Stand-ins whose supply current and gain start far from their settled values.
     - tests/test_benches.py
   * - The design review gave the calibration bench's limit as 60 minutes against the 90 in signoff/eisel.toml. The README did not say that sign-off runs neither the antenna nor the density rules on the drawn core, nor that the extraction is capacitance only.
     - low
     - Both corrected.
     - this document, the README
   * - The README's first command stopped at pip on a Debian system Python ("externally-managed-environment"), and requirements.txt pinned no version.
     - medium
     - The README's two commands and .ci/run install into .venv in the checkout, from a requirements.txt that pins the versions that CI ran.
     - .ci/run on a clean clone
   * - The iip3 bench read the intercept at -25 dBm a tone, where IM3 grew 2.4 dB a dB, so the stretch row printed as met.
     - medium
     - Read at -40 dBm, growth checked at -45 dBm, step halved.
     - iip3_im3_growth and iip3_step rows; tests/test_benches.py
   * - The datasheet named no meter load or RFIN block, printed pre-servo readings and results, and gave the servo margin from the schematic only.
     - medium
     - Both named; tables from the CI run; extracted miss listed.
     - datasheet; signoff/pending
