Eisel datasheet
===============

Eisel is a wideband inductorless LNA for the receive path of a radio on SKY130. It amplifies a single-ended RF input from a 50 ohm source into a differential output for a passive mixer, from 0.1 to 1 GHz at 1.8 V. Branch N, a cascoded push-pull inverter at 4.8 mA, gives the inverted output OUTN and most of the transconductance. Branch P, a common-gate NMOS with its gate driven from OUTN, gives OUTP and, with the feedback bank, the input match. Branch P's gain is set against OUTN for balance, so the common-gate device's channel noise cancels in OUTP - OUTN only in part (its part of the noise factor is 0.036 at tt). What remains is mostly branch N's own noise.

A replica sensor beside the core copies its bias network and branches at DC. A production tester reads the sensor's ten node voltages through one test pin, a calibration network maps them to the gain, NF and S11 that each trim code would give, and the tester sets the codes. No RF measurement is made on the tester.

The locked rows are judged on the extracted core (lna_core, rf_bank and replica_sensor drawn as one cell, eisel_core) with the bias mirror, the mux and the logic as schematics with estimated wire loads. Rows that probe inside the core run on the schematic. Every row of the RF tables is taken with the code that the committed network picks for that die. Each table names its run and the commit that it ran on.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - RFIN
     - in
     - RF input, 50 ohm source, 1 nF DC block off chip; sits at about 0.32 V
   * - OUTP, OUTN
     - out
     - to the passive mixer through MIM caps (2.8 pF on OUTP, 7.3 pF on OUTN)
   * - IREF
     - in
     - 100 uA +-10% reference current into an NMOS diode, pin at 0.73 to 0.76 V
   * - BIAS_CODE[2:0], RF_CODE[2:0]
     - in
     - static trim codes
   * - SENSE_EN, SENSE_SEL[3:0]
     - in
     - sensor power and mux channel; 10 to 15 select nothing
   * - SENSE_OUT
     - out
     - test pin, read into 1 Mohm with 10 pF; grounded when no channel is selected

Trim codes
----------

Codes 5 to 7 decode as code 2. The bias code switches 3-unit legs of the mirror on top of a 14-unit base leg (unit 5 uA). The feedback bank is ten equal res_high_po units (5.73 by 1.93 um): a base of four in series and a parallel pair (4.5 units), then four single segments with a tap after each. RFIN reaches the bank through tap switches of one size. RF code n turns on the tap switches from tap n upwards (tap 4's switch is always on), so the lowest closed tap sets RF and the segments above it are bypassed.

.. list-table::
   :header-rows: 1

   * - code
     - mirror legs on
     - I_BIAS
     - lowest closed tap
     - RF
   * - 0
     - none
     - 70 uA
     - 0
     - 4.5 units, 0.7 RF
   * - 1
     - leg 0
     - 85 uA
     - 1
     - 5.5 units, 0.85 RF
   * - 2
     - legs 0, 1
     - 100 uA
     - 2
     - 6.5 units, RF
   * - 3
     - legs 0 to 2
     - 115 uA
     - 3
     - 7.5 units, 1.15 RF
   * - 4
     - all four
     - 130 uA
     - 4
     - 8.5 units, 1.3 RF

MP1 has 48 times the fingers of the bias diode MPB, so branch N carries 48 times I_BIAS (4.8 mA at code 2). The rf_bank bench gives RF at code 2 as 1222 ohm at 1 GHz at tt (1092 to 1356 ohm over the corners) with both ends held, and every code within 1.02% of its ratio to code 2 at the four corners (rf_step row, ``signoff run signoff/eisel_schematic.toml``).

Integration
-----------

We designed and judged Eisel with a passive mixer as its load. Each output drives two nfet_01v8 switches (W 10 um, L 0.15 um, two fingers) held on with their gates at VDD, and each switch goes into 1 kohm to a 0.5 V bias. OUTP and OUTN leave the core through MIM caps, so they take their DC level from that load (0.5 V in every bench). The balance rows depend on this load, because OUTP's node sees R_P in parallel with the mixer through COP. Another load must be run through the trim bench again before the balance figures are used.

- The trim, select and enable pins are static CMOS inputs of sky130_fd_sc_hd gates on VDD. The benches drive them to VSS or VDD through 1 kohm, and no other level was simulated.
- The LNA core has no power-down of its own. With VDD and IREF present it draws its branch currents at any code. SENSE_EN powers down the sensor alone.
- IREF must come from a reference on the SoC, within +-10% of 100 uA. The tester's IREF is a separate matter (see Test procedure). The trim bench reads the sensor at the tester's IREF and runs the RF figures at the operating IREF, and the crossings pair both ends of the tester's tolerance with both ends of +-10% at ss_hot and ff_cold (``make crossings``, extracted core).
- RFIN needs a 1 nF DC block off chip, the value that every bench uses. The block charges through RFIN's DC resistance, and RFIN's level sets branch P's current through R_T, so a larger block holds RFIN and branch P's current off their operating point for longer after power-up, in proportion to its value. The start-up row holds for 1 nF. RFIN sits at about 0.32 V.
- Eisel holds no ESD protection, no on-chip reference, no gain steps and no on-chip code search. The tester sets the codes.

Test procedure
--------------

The tester works at 27 C and 1.8 V with IREF at 100 uA, -1% to +3% (99 to 103 uA), and the RF ports unconnected or terminated. That range is the one over which every reading stays inside its training range with its 1 mV margin and the model's gain error at the picked code stays at most 0.5 dB at the four locked corners, from the trim bench on the extracted core with the tester's IREF at 95, 97, 98, 99, 101, 102, 103 and 105 uA and the operating IREF at 100 uA (``signoff sim benches/tester_iref.toml trim``, run once outside CI). It is set by two corners:

- at ff_cold the readings leave the range below 99 uA (1.2 mV beyond the margin at 98 uA), because the corner dies of the training set sit on its edge,
- at ss_hot the gain error reaches 0.473 dB at 103 uA and 0.585 dB at 105 uA.

1. Set SENSE_EN high and the trim pins to code 2.
2. For each SENSE_SEL from 0 to 9, read SENSE_OUT into 1 Mohm with 10 pF, the load that the network was trained with (a 1 Mohm resistor across a high-impedance voltmeter serves). The channels are RFIN_S, OUTP_S, OUTN_S, N1_S, P1_S, VBP_S, VBG_S, VCN_S, VCP_S and VR_S, in that order. Several sensor nodes have a high source resistance, so a meter of higher input resistance moves the readings by several mV and takes dies at the kit corners outside the training range.
3. Run the network (eisel.model.pick with model/network.txt and the codes that doc/trim_map.csv keeps out). It returns the bias and RF codes, the smallest predicted margin in units of each network's held-out RMS error, and a flag that is false when any reading lies more than 1 mV outside its training range. Beyond the range the network extrapolates steeply (10 mV moves the predicted gain by 3 to 3.5 dB), so the margin is kept to 1 mV.
4. Set BIAS_CODE and RF_CODE to the pick, and set SENSE_EN low, which powers the sensor down (at most 0.011 uA at the four locked corners and 0.382 uA at ff, 85 C, 1.98 V, schematic run at commit 3ceff56).

A die whose flag is false, or whose best margin is negative, is reported rather than trimmed blind. The pick always returns a code.

Results
-------

The figures come from ``.ci/run`` on a clean clone of commit 80a9644, which ran ``signoff run signoff/eisel.toml`` (main run), ``signoff run signoff/eisel_core.toml`` (core run) and ``signoff run signoff/eisel_schematic.toml`` (schematic run), and all three ended SIGNOFF PASS. The main run has the core extracted from its layout (capacitance only, no wire resistance) and the mirror, the mux and the logic as schematics with estimated wire loads, at the four locked corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 85 C, low R and C) and ff_cold (1.98 V, -40 C, high R and C). The schematic run adds the kit's fs and sf files at -40 C and 85 C with 1.62 V, and ff at 85 C and 1.98 V (ff_hot_hv). The margin is taken at the worst corner. The source column says whether a figure comes from the extracted core, the schematic or the calibration model.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - worst corner
     - margin
     - source, run
   * - gain at 1 GHz
     - at least 13 dB
     - 20.28 dB
     - 18.96 dB (ss_hot)
     - 6.0 dB
     - extracted, main run, trim bench
   * - NF at 1 GHz, from .noise
     - at most 5 dB
     - 2.99 dB
     - 4.01 dB (ss_hot)
     - 1.0 dB
     - extracted, main run, trim bench
   * - S11, 0.1 to 1 GHz
     - at most -7 dB
     - -20.8 dB
     - -14.3 dB (ff_cold)
     - 7.3 dB
     - extracted, main run, trim bench
   * - gain, NF, S11 over 8 mismatch samples
     - as above, at tt
     - 20.15 dB, 3.03 dB, -18.8 dB (worst)
     -
     - 7.2 dB, 2.0 dB, 11.8 dB
     - extracted, main run, trim bench
   * - power, sensor off
     - at most 20 mW at tt
     - 10.17 mW
     -
     - 9.8 mW
     - extracted, main run, trim bench
   * - gain-prediction FoM, 60 held-out dies at 25 codes
     - at most 0.5
     - 0.151
     -
     - 0.35
     - model on the extracted core, main run, calibration bench
   * - held-out dies that also pass with the picked code
     - at least 90%
     - 100%
     -
     - 10%
     - model on the extracted core, main run, calibration bench
   * - largest predicted against simulated gain, held-out dies at their picked codes
     - at most 0.5 dB
     - 0.314 dB
     -
     - 0.19 dB
     - model on the extracted core, main run, calibration bench
   * - whole circuit in transient, gain at 1 GHz
     - at least 13 dB
     - 20.27 dB
     - 18.95 dB (ss_hot)
     - 6.0 dB
     - extracted, main run, top bench
   * - mu, 10 MHz to 20 GHz, 25 codes
     - at least 1
     - 1.1985
     - 1.1785 (ss_hot)
     - 0.18
     - extracted, main run, stability bench
   * - start-up after a 1 us ramp
     - at most 5 us
     - 1.23 us
     - 2.01 us (ss_cold)
     - 3.0 us
     - extracted, main run, startup bench
   * - eisel_ctrl against its reference, RTL and gates, 2048 vectors (every word of the 11 input bits)
     - no failure
     - 0
     -
     -
     - main run, logic bench (Icarus)
   * - output bits still unknown after the inputs are driven from unknown
     - none
     - 0
     -
     -
     - main run, logic bench (Icarus)
   * - eisel_ctrl routed, detailed-route DRC violations
     - none
     - 0
     -
     -
     - main run, flow bench (OpenROAD)
   * - worst setup or hold slack, ss_n40C_1v60 and ff_n40C_1v95 Liberty, 5% derate
     - at least 0 ns
     - 0.638 ns, 0.223 ns (both hold)
     -
     - 0.223 ns
     - main run, flow bench (OpenROAD)
   * - routed netlist against its reference, and unknown outputs after reset (own rows)
     - none
     - 0, 0
     -
     -
     - main run, flow bench (Icarus on 6_final.v)
   * - IIP3 at 500 MHz (stretch), not met
     - at least -8 dBm
     - -9.25 dBm
     -
     - -1.25 dB
     - extracted, main run, iip3 bench
   * - IM3 growth from -45 to -40 dBm a tone, where IIP3 is read (own row)
     - 2.9 to 3.1 dB per dB
     - 2.99 dB per dB
     -
     - 0.09 dB per dB
     - extracted, main run, iip3 bench
   * - IIP3 change when the 10 ps step is halved (own row)
     - at most 0.1 dB
     - 0.005 dB
     -
     - 0.095 dB
     - extracted, main run, iip3 bench
   * - drawn core alone, gain at 1 GHz
     - at least 13 dB
     - 20.28 dB
     - 18.98 dB (ss_hot)
     - 6.0 dB
     - extracted, core run, core bench
   * - readings inside the training range (own row)
     - 1 at every corner and sample
     - 1
     - 1
     -
     - main run, trim bench
   * - model gain error at the test condition with the picked code (own row)
     - at most 0.5 dB
     - 0.023 dB
     - 0.276 dB (ss_hot)
     - 0.22 dB
     - model and extracted core, main run, trim bench
   * - NF target (own row)
     - at most 4.3 dB
     - 2.99 dB
     - 4.01 dB (ss_hot)
     - 0.29 dB
     - extracted, main run, trim bench
   * - amplitude imbalance at 1 GHz (own row)
     - at most 1.5 dB
     - 0.44 dB
     - 1.38 dB (ff_cold)
     - 0.12 dB
     - extracted, main run, trim bench
   * - phase error at 1 GHz (own row)
     - at most 10 degrees
     - 6.9 degrees
     - 8.6 degrees (ss_cold)
     - 1.4 degrees
     - extracted, main run, trim bench
   * - trim direction through the logic (own row)
     - span at least 1.5
     - 1.86
     - 1.85 (ss_hot)
     - 0.35
     - extracted, main run, top bench
   * - bank ratio of each RF code to code 2, set through the logic (own row)
     - at most 2%
     - 0.23%
     - 0.84% (ss_hot)
     - 1.16%
     - extracted, main run, top bench
   * - mu, 1 kHz to 10 MHz (own row)
     - at least 1
     - 1.1948
     - 1.1757 (ss_hot)
     - 0.18
     - extracted, main run, stability bench
   * - smallest loop phase margin, codes 0, 2, 4 (own row)
     - at least 45 degrees
     - 63.2 degrees
     - 56.5 degrees (ss_hot, the sensor's servo), nine corners
     - 11.5 degrees
     - schematic, schematic run, loops bench; on the extracted core the sensor's servo does not hold the row (see Stability)
   * - smallest margin above saturation, codes 0, 2, 4 (own row)
     - at least 0.1 V
     - 0.204 V
     - 0.108 V (fs, -40 C, 1.62 V), nine corners
     - 0.008 V
     - schematic, schematic run, headroom bench
   * - feedback bank step error at 1 GHz (own row)
     - at most 2%
     - 0.46%
     - 1.02% (ss_cold), nine corners
     - 0.98%
     - schematic, schematic run, rf_bank bench
   * - current that SENSE_EN low leaves in the sensor, mirror and mux (own row)
     - at most 1 uA
     - 0.004 uA
     - 0.382 uA (ff, 85 C, 1.98 V), nine corners
     - 0.618 uA
     - schematic, schematic run, sensor bench
   * - largest sensor node error against its core node (own row)
     - at most 20 mV
     - 13.6 mV
     - 15.4 mV (sf, -40 C, 1.62 V), nine corners
     - 4.6 mV
     - schematic, schematic run, sensor bench

IIP3 is read where IM3 grows 3 dB for each dB of tone power: the iip3 bench drives two tones at 490 and 510 MHz, each at -40 dBm, and repeats the run 5 dB lower and at half the time step. It misses the stretch row, which gates nothing, and no change to the circuit has been made for it.

The network picks code 2 and 2 at tt, ss_hot and ff_cold and code 2 and 1 at ss_cold, and code 2 and 2 at all eight mismatch samples. The top bench applies code 2 and 2 through the logic. The trim bench prints how far the readings sit inside the training range widened by its 1 mV margin (range_margin_mv): 19.9 mV at tt, 5.1 mV at ss_cold and 1.0 mV at ss_hot and ff_cold, whose readings are those of kit-corner dies of the training set (main run). The drawn core alone (core_gain row) gives 20.28, 21.60, 18.98 and 21.30 dB at tt, ss_cold, ss_hot and ff_cold with code 2 and 2.

curves.png shows gain, NF and S11 against frequency at the four corners with the picked codes, on the extracted core (``make plots``). NF rises below 300 MHz, to 4.7 dB at 100 MHz at ss_hot. The NF rows are specified at 1 GHz.

.. image:: curves.png

Power
-----

The supply power with the sensor off, at the picked codes (trim bench on the extracted core, main run at commit 80a9644, and the same in ``make plots`` at commit f24bb26), is 10.17 mW at tt, 8.56 mW at ss_cold, 9.02 mW at ss_hot and 11.63 mW at ff_cold, with IREF's own 100 uA counted at its pin voltage. It rose by 0.4 to 0.6 mW at each corner with the cascode bias servo (9.61 mW at tt before). Branch N carries 48 times I_BIAS, so each bias code step moves its current by 15%.

Calibration
-----------

The calibration bench (``signoff run signoff/eisel.toml``, bench calibration, at tt) simulates every die at the test condition, 27 C and 1.8 V, on the extracted core. Each die is one ngspice session with its own seed: the ten readings through the mux into the tester's voltmeter, then AC and noise at each of its codes, with the trim bench's definitions of gain and NF at 1 GHz and of S11 as the largest from 0.1 to 1 GHz. Each die draws its NMOS, PMOS, resistor and capacitor corner parameters (see Mismatch and process spread) and adds local mismatch.

- 500 training dies (seeds 11001 to 11500), each at five codes, one of each bias and each RF code on a diagonal that moves from die to die, so that each of the 25 codes meets 100 dies.
- 15 kit-corner dies at five codes on the same diagonal, the kit's tt, ss, ff, fs and sf files each with nominal, high and low passives, also for training. They put the dies that the trim bench meets at its corners inside the training range, and fs and sf dies there too.
- 60 held-out dies (seeds 12001 to 12060) at 25 codes.

In ``make model`` at commit f24bb26 on six workers (taskset -c 2-7) a die at five codes took 24.8 s (median) and a die at 25 codes 65.6 s, 17155 worker-seconds in all and 2870 s of wall time. The two medians fit about 15 s for the netlist and the ten operating points of the readout and about 2 s for each code. Since this commit every deck holds ``.option noopiter``, because most operating points of the new circuit fail direct Newton iteration and then converge by gmin stepping, which that option starts with (see the design failures, section Operating points twice as slow with the new cascode bias). The README gives the cost on two cores.

The model (eisel/model.py) scales each of the twelve inputs (ten readings and two codes) to its training range, and fits one network of 12 tanh neurons to each of gain, NF and S11 by Levenberg-Marquardt (scipy) from fixed-seed starting weights. ``make model`` runs the bench and commits the network that it retrains as model/network.txt. The bench retrains on every run and scores both the retrained and the committed network on the same fresh held-out dies. The locked figures are the worse of the two. The table gives the network retrained by ``make model`` at commit f24bb26 and committed as model/network.txt. The simulation and the fit repeat exactly, so the bench in CI retrains the same file.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - gain FoM, pooled over 25 codes (fom_gain)
     - 0.151
   * - gain FoM at each code
     - 0.360 to 0.522 (above 0.5 at bias code 0 with every RF code)
   * - NF FoM, S11 FoM
     - 0.147, 0.295
   * - held-out dies passing with the picked code, of those passing with their best (pick_pass_pct)
     - 100%
   * - largest gain error at the picked code (gain_error_db)
     - 0.314 dB
   * - largest gain error at the nominal code, at the best code
     - 0.314 dB, 0.314 dB
   * - held-out dies passing with no trim, the picked code, the best code
     - 100%, 100%, 100%
   * - held-out dies with every reading in range
     - 58 of 60

The held-out RMS errors, in which the pick counts its margins, are 0.123 dB (gain), 0.042 dB (NF) and 0.73 dB (S11).

The pooled FoM counts the codes' own spread. A network that sees the two codes alone scores 0.348 pooled, so the sensor takes the pooled FoM from 0.348 to 0.151. At a single code the FoM is 0.36 to 0.52, so the sensor explains 73 to 87% of the gain's variance across dies. The sensor is read at DC and holds none of the core's signal capacitors, so it cannot see the capacitor draw. What the sensor cannot see, the capacitor draw and the core's own mismatch, is expected to make up most of the gain error that is left.

At the test condition every held-out die passes at every code, so the pass ratios are 100% before and after trim. The pick follows the S11 margin, the smallest in units of its RMS error, and chose code 2 and 2 for 56 dies, 2 and 3 for two and 2 and 1 for two. Two held-out dies are flagged out of range, beyond the 1 mV margin: seed 12021 reads RFIN_S 2.7 mV below the lowest training reading (and OUTP_S 1.4 mV above the highest), and seed 12047 reads P1_S 4.0 mV below the lowest.

OUTP_S is close to a linear function of RFIN_S, because RFIN_S is MN2_S's current times R_T and OUTP_S is VDD less the same current times R_P, so it adds only the mismatch of R_P against R_T. We kept it. At commit ac6bab7 a refit of the gain network without OUTP_S gained nothing beyond the fit's own scatter, and that refit has not been repeated on the present circuit. The gain error that is left is expected to lie in what no DC node of the present sensor sees, so a replacement channel would need a sensor change rather than another node of this one.

.. image:: calibration.png

Trim map
--------

trim_map.csv holds gain, NF and S11 at 1 GHz for every one of the 25 codes at the four locked corners on the extracted core (``make trim-map``). No code misses a row of the specification at any corner. In the run at commit f24bb26 the lowest gain is 17.00 dB and the highest NF 4.87 dB (ss_hot, codes 0 and 0), and the worst S11 is -9.5 dB (ss_hot, bias code 0, RF code 4).

The pick keeps out every code that misses the gain or S11 limit or the 4.3 dB NF target, or comes within a guard band of one, at any corner. The bands are 3.7 to 4.6 mismatch sigmas at tt (mismatch.csv): 0.4 dB of gain, 0.15 dB of NF and 3 dB of S11. At ss_hot the NF of bias codes 0 and 1 lies between 4.09 and 4.87 dB, so ten codes are kept out: bias code 0 at every RF code, bias code 1 with RF codes 0 to 3, and bias code 2 with RF code 0 (4.25 dB).

.. image:: trim_map.png

Mismatch and process spread
---------------------------

``make mismatch`` runs the trim bench at tt over 100 fixed-seed local mismatch samples on the extracted core (mismatch.csv), each with the code that the committed network picks from its own readings. The run below is at commit f24bb26, with the network retrained there.

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - worst
   * - gain at 1 GHz
     - 20.26 dB
     - 0.092 dB
     - 20.05 dB
   * - NF at 1 GHz
     - 2.99 dB
     - 0.032 dB
     - 3.06 dB
   * - S11, 0.1 to 1 GHz
     - -20.79 dB
     - 0.82 dB
     - -18.07 dB
   * - model gain error at the test condition
     - 0.082 dB
     - 0.071 dB
     - 0.335 dB

All 100 samples read inside the training range (readings_in_range is 1 at every sample), with at least 2.0 mV to spare in the range widened by its 1 mV margin (sample 16). The network picks code 2 and 2 at every sample. CI runs the first 8 samples.

``make spread`` runs the spread bench on the extracted core (spread.csv). The run below is at commit f24bb26. Each die draws its NMOS, PMOS, resistor and capacitor corner parameters from its seed, as a normal distribution cut at three sigma with three sigma at the kit's corners, and adds local mismatch with its own seed. The bench first checks its own machinery:

- six identical devices on one die give the same current without local mismatch, and spread by 8.4% (NMOS), 13.9% (PMOS) and 1.4% (res_high_po) with it;
- a die drawn at three sigma gives exactly the current of the kit's ss, ff, sf and fs corners (0% error) for each device kind;
- 20 check dies stay inside the ss and ff currents, with die-to-die sigmas of 16.5% (NMOS), 21.9% (PMOS) and 4.8% (resistor);
- two seeds give two dies (5.4% apart in NMOS current).

Over 30 dies at the test condition (tt, 27 C, 1.8 V, nominal codes, seeds 5001 to 5030) the gain is 20.30 dB with a sigma of 0.30 dB, NF 2.99 dB (sigma 0.055 dB) and S11 -20.5 dB (sigma 0.93 dB). A linear fit of the gain from the ten sensor readings, scored leave-one-out, gives an RMS error of 0.44 times the gain's standard deviation.

Noise budget
------------

The trim bench lists each device's part of the noise factor at 1 GHz, in units of the source's own noise at the simulation temperature. The extraction renumbers devices, so the budget below comes from ``signoff sim signoff/eisel_schematic.toml trim --corner tt`` (schematic with estimated wire loads, nominal codes, run before the network was committed, NF 2.76 dB, noise factor 1.89 referred to 290 K).

.. list-table::
   :header-rows: 1

   * - device
     - part
   * - MN1 (branch N NMOS)
     - 0.410
   * - MP1 (branch N PMOS)
     - 0.151
   * - R_P
     - 0.084
   * - RLN (two halves)
     - 0.037
   * - MN2 (common gate, partly cancelled)
     - 0.036
   * - R_T (two units)
     - 0.025
   * - feedback bank units
     - 0.021
   * - RB1
     - 0.010
   * - the rest, mixer switches included
     - 0.083

Stability
---------

The stability bench terminates RFIN in 50 ohm and both outputs in the mixer load, drives RFIN, OUTP and OUTN one at a time from 1 kHz to 20 GHz, and forms the differential two-port at all 25 codes (mu above). The loops bench (schematic) splits branch N's output for the gm-boost loop through C3, the feedback bank loop and MN1's self-bias loop through RB1, and MPCO's gate for the cascode bias servo of the core and of the sensor, at the nine pairs of bias and RF codes 0, 2 and 4 with the sensor on. In the schematic run at commit 80a9644, over the nine corners of the schematic configuration, the sensor's servo sets the smallest phase margin, 56.5 degrees at ss_hot, and the core's servo has at least 62.9 degrees (ss_hot). The branch N loops keep at least 65.7 degrees. The kick bench puts a short current pulse into RFIN and into OUTN at codes 0 and 4. On the extracted core at ss_cold (``signoff sim signoff/eisel.toml kick --corner ss_cold``, run once outside CI at commit 8288a1a) the slowest response settles within 1% of its peak in 53.8 ns. The same bench at ss_cold and ff_cold at commit 2f90d3a gave at most 54 ns, with at most two swings above 1%.

On the extracted core the sensor's servo fails the 45-degree row at tt and at ss_hot, and rings before it settles. The drawing's capacitance lands on the servo's high-impedance nodes (vce and vcd of the sensor's copy). In a run outside CI, with the loop broken at MPCO's gate as the loops bench breaks it, its phase margin was 41 degrees at tt and 38 degrees at ss_hot (the smallest over bias codes 0, 2 and 4) and 25 degrees at ss, 85 C, 1.98 V, with a gain margin of at least 15.6 dB, and a kick into VCP_S settled. That run's deck is not in the project. The sensor is read at DC, so the ringing does not reach the tester's readings. The core's servo holds the row on the extracted core (at least 63 degrees in the same run). The miss stands in signoff/pending.

Sensor
------

The replica sensor is a copy of lna_core at the core's finger width and length. Branch N and branch P are a quarter of the core (MP1 24 of 96 fingers, MN2 6 of 24), the VBP, VBG and VCP chains are whole copies, and the VCN chain is half. Its resistors are the core's units in series (RP four, RT eight), so each sensor node sits at the voltage of the core node that it copies. The sensor holds none of the core's signal capacitors, RB1, RB2 and RB3 are shorted, and RLN is dropped with CLN. Its one capacitor, CDP_S (1 pF on VCP_S), sets the dominant pole of its copy of the cascode bias servo, as CDP does in the core. The mirror's sensor leg draws 100 uA, a copy of IREF, from VBP_S through one RT unit (RI), and the sensor runs at that reference whatever the codes.

VR_S is the bottom of RI, so VBP_S - VR_S is IREF's copy times one RT unit, about 100 mV. It gives the network the sheet resistance of res_high_po with the error of the mirror's L 4 um leg and of one unit's mismatch. The first sensor read VR_S at the top of RBIAS, whose current came through MPG (one 5 um finger at L 0.15 um), so the reading mixed the resistor with that device's draw and mismatch (see the design failures, section Model gain error at a mismatch sample). That node (rbias_top) is now off the mux.

With SENSE_EN low the mirror opens the sensor leg and the header and ground switch of the sensor's strings (MPHEAD and MSGND), and MPOFF holds VR_S, and through RI also VBP_S, at VDD to cut off the sensor's PMOS devices. The sensor's MPCO takes its source from the header, so the sensor's cascode bias stops with it. The idle mux grounds SENSE_OUT, so VR_S and VBP_S are held at VDD against the off switches of channels 9 and 5. Their PMOS devices are drawn at L 0.2 um and the header at L 0.25 um, where the kit's devices leak nanoamps rather than microamps at ff and 85 C.

The sensor bench (benches/sensor.py) selects each channel in turn, so the node carries the mux and the tester load (1 Mohm, 10 pF), and compares it with its core node at the corner's own supply and temperature, with nominal codes. The table gives sensor / core from the sensor bench in ``signoff run signoff/eisel_schematic.toml`` at commit 3ceff56 (schematic with estimated wire loads).

.. list-table::
   :header-rows: 1

   * - sensor node
     - core node
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - RFIN_S
     - RFIN
     - 0.335 / 0.337
     - 0.293 / 0.296
     - 0.311 / 0.314
     - 0.378 / 0.379
   * - OUTP_S
     - OUTP before COP (outpi)
     - 1.616 / 1.629
     - 1.457 / 1.470
     - 1.448 / 1.461
     - 1.773 / 1.787
   * - OUTN_S
     - OUTN before CON (FB)
     - 0.805 / 0.805
     - 0.866 / 0.866
     - 0.813 / 0.814
     - 0.788 / 0.789
   * - N1_S
     - n1
     - 0.347 / 0.341
     - 0.259 / 0.254
     - 0.285 / 0.277
     - 0.407 / 0.403
   * - P1_S
     - p1
     - 1.342 / 1.345
     - 1.208 / 1.208
     - 1.218 / 1.221
     - 1.458 / 1.461
   * - VBP_S
     - VBP (IBIAS)
     - 0.824 / 0.824
     - 0.466 / 0.466
     - 0.681 / 0.681
     - 0.952 / 0.952
   * - VBG_S
     - vbg
     - 1.124 / 1.130
     - 1.146 / 1.152
     - 1.114 / 1.120
     - 1.165 / 1.171
   * - VCN_S
     - vcn
     - 1.188 / 1.188
     - 1.143 / 1.145
     - 1.127 / 1.123
     - 1.242 / 1.246
   * - VCP_S
     - vcp
     - 0.357 / 0.360
     - 0.027 / 0.027
     - 0.261 / 0.264
     - 0.440 / 0.444
   * - VR_S
     - none (VBP_S less IREF's copy through RI)
     - 0.723
     - 0.358
     - 0.593
     - 0.840
   * - rbias_top, off the mux
     - vr
     - 0.121 / 0.122
     - 0.110 / 0.110
     - 0.092 / 0.093
     - 0.170 / 0.171

The largest difference at these four corners is 14.0 mV (OUTP_S at ff_cold), and 15.4 mV at the nine corners of the schematic configuration (OUTP_S at sf, -40 C, 1.62 V), against the 20 mV of the sensor tracking row. VR_S copies no core node and is left out of that row. Most of it is the tester's current through the four RP units of OUTP_S. The mux reading differs from the node by under 0.2 mV at tt, and by up to 22 mV at ss_cold (OUTN_S, where both switches of the transmission gate are near threshold), which the tester never sees because it reads at 27 C and 1.8 V.

.. list-table::
   :header-rows: 1

   * - corner
     - SENSE_EN high (mA)
     - SENSE_EN low, counted (uA)
     - sensor's VDD pin (uA)
     - strings, through the header (uA)
     - MPOFF (uA)
     - mux VDD (uA)
   * - tt
     - 1.81
     - 0.004
     - 0.002
     - 0.000
     - 0.000
     - 0.001
   * - ss_cold
     - 1.65
     - 0.003
     - 0.001
     - 0.000
     - 0.000
     - 0.001
   * - ss_hot
     - 1.79
     - 0.011
     - 0.008
     - 0.001
     - 0.001
     - 0.001
   * - ff_cold
     - 1.87
     - 0.004
     - 0.001
     - 0.000
     - 0.000
     - 0.002
   * - fs_cold
     - 1.68
     - 0.003
     - 0.001
     - 0.000
     - 0.000
     - 0.001
   * - fs_hot
     - 1.73
     - 0.246
     - 0.237
     - 0.005
     - 0.005
     - -0.000
   * - sf_cold
     - 1.70
     - 0.002
     - 0.001
     - 0.000
     - 0.000
     - 0.001
   * - sf_hot
     - 1.75
     - 0.018
     - 0.014
     - 0.001
     - 0.002
     - 0.001
   * - ff_hot_hv
     - 1.96
     - 0.382
     - 0.379
     - 0.007
     - 0.007
     - -0.010

The off current is the average over the last 2 us of an 8 us transient in which SENSE_EN falls at 2 us, through 0 V sources in the sensor's supply pin, in its header line, in MPOFF's drain and in the VDD pins of the mirror and the mux. The sensor_off_current row counts the sensor's own pin and every VDD current of the mirror (whose header feeds the strings, and whose MPOFF holds VR_S) and of the mux. The table is from ``signoff sim signoff/eisel_schematic.toml sensor`` on the schematic at the nine corners of the schematic configuration, and the row's limit is 1 uA. At ff, 85 C and 1.98 V, 0.379 uA of the 0.382 uA is the sensor's own pin. An operating point there gives 0.08 uA (MP1_S and MPG_S), so most of the figure is MP1_S's leakage still charging P1_S and OUTN_S in the last 2 us. A small negative mux current is current that flows back out of the mux's VDD pin. Before the power-down was mended the count was 5.51 uA at that corner (design failures, section Sensor current with SENSE_EN low).

The tester reads the ten nodes through the mux into 1 Mohm and 10 pF at 27 C and 1.8 V, with each corner's process and passives and code 2 and 2. The trim bench's readings in the main run at commit 80a9644 (extracted core) are:

.. list-table::
   :header-rows: 1

   * - index
     - node
     - tt (V)
     - ss, high R (V)
     - ss, low R (V)
     - ff, high R (V)
   * - 0
     - RFIN_S
     - 0.333
     - 0.339
     - 0.303
     - 0.368
   * - 1
     - OUTP_S
     - 1.617
     - 1.614
     - 1.631
     - 1.599
   * - 2
     - OUTN_S
     - 0.803
     - 0.834
     - 0.834
     - 0.768
   * - 3
     - N1_S
     - 0.347
     - 0.332
     - 0.344
     - 0.352
   * - 4
     - P1_S
     - 1.341
     - 1.356
     - 1.354
     - 1.325
   * - 5
     - VBP_S
     - 0.827
     - 0.764
     - 0.764
     - 0.902
   * - 6
     - VBG_S
     - 1.121
     - 1.170
     - 1.139
     - 1.112
   * - 7
     - VCN_S
     - 1.187
     - 1.205
     - 1.221
     - 1.151
   * - 8
     - VCP_S
     - 0.357
     - 0.303
     - 0.301
     - 0.427
   * - 9
     - VR_S
     - 0.727
     - 0.651
     - 0.679
     - 0.787

Each reading lies inside the training range that model/network.txt records for it, widened by the 1 mV margin (readings_in_range is 1 at every corner). VCN_S sits on the range's edge at ss_hot and ff_cold, where range_margin_mv is 1.0 mV, because the kit-corner dies of the calibration bench are the same dies at the same condition.

Headroom
--------

The cascode gates follow the conditions that set the room they need:

- VCP comes from a servo. RCT and RCF divide VDD, so vct sits a fixed share of the supply below VDD. MPCL copies MPB's current density from IBIAS, and MNCD and MNCE compare that current with MPC's, so the loop runs MPC at MPCL's current and holds VCP one PMOS threshold and MPC's overdrive below vct. MPCO drives VCP against RCS, a resistor sink that needs no room of its own. VDD - VCP is then the divider's drop plus one threshold plus an overdrive that grows with the bias code, as MP1C's saturation voltage does. CDP sets the servo's dominant pole.
- VCN is MND over RN, fed from VDD through RNF. n1 follows the supply and not the code, and sits at 0.25 to 0.40 V.
- MP1C and MPBC run at two thirds of the density of MP1 and MPB, which lowers their VSG and gives MP1 its room at 1.62 V.
- MNB is a dense diode (1 x 1 um at 50 uA), so VBG sits at VGS(MN2) plus RFIN and leaves MPG its room.

The headroom bench (schematic) takes abs(vds) - abs(vdsat) of every transistor of lna_core and replica_sensor, the generator's own devices among them, at bias codes 0, 2 and 4, with RF code 2 and the sensor on. Every device of the generator sits in lna_core (or its copy in replica_sensor), and its sink is the resistor RCS. The schematic configuration runs it at the four locked corners and at the kit's skewed process files and fast and hot at 1.98 V. The smallest margins, from ``signoff sim signoff/eisel_schematic.toml headroom`` on the schematic with estimated wire loads, are:

.. list-table::
   :header-rows: 1

   * - corner
     - condition
     - smallest margin
     - device and bias code
   * - tt
     - 1.8 V, 27 C
     - 0.204 V
     - MP1, code 4
   * - ss_cold
     - 1.62 V, -40 C, high R and C
     - 0.137 V
     - MP1C, code 4
   * - ss_hot
     - 1.62 V, 85 C, low R and C
     - 0.112 V
     - MP1, code 4
   * - ff_cold
     - 1.98 V, -40 C, high R and C
     - 0.279 V
     - MN1C, code 0
   * - fs_cold
     - fs, 1.62 V, -40 C
     - 0.108 V
     - MP1C, code 4
   * - fs_hot
     - fs, 1.62 V, 85 C
     - 0.114 V
     - MPG, code 4
   * - sf_cold
     - sf, 1.62 V, -40 C
     - 0.168 V
     - MN1, code 4
   * - sf_hot
     - sf, 1.62 V, 85 C
     - 0.136 V
     - MP1, code 4
   * - ff_hot_hv
     - ff, 1.98 V, 85 C
     - 0.130 V
     - MPBC, code 0

The sensor's smallest margin is 0.143 V (MPBC_S at ff, 85 C, 1.98 V). The row's limit is 0.1 V. The earlier generator (two PMOS diodes under RCP) gave 0.060 V at fs, -40 C and 0.057 V at ff, 85 C, 1.98 V (design failures, section Cascode bias at the skewed corners).

Drawn core
----------

eisel_core holds lna_core, rf_bank and replica_sensor in one Magic cell, 369.9 by 519.4 um (0.192 mm2), drawn by layout/eisel_core.tcl (``make layout``) from the kit's device generators. The script takes a gate length for each device, so the servo's devices at L 0.25 and 0.5 um are drawn at their netlist lengths, and RB2 and RB3 are each one 120 um unit as in the schematic (they were three folded 40 um units, which LVS passed because it merges series units). The resistor_sizes row of ``signoff run signoff/eisel_core.toml`` counts every extracted resistor unit by model, width, length and body net against build/netlist/eisel_core.spice, with zero differences. It has zero DRC errors in Magic's full rules and in KLayout's deck, which sign-off runs without the antenna and density rules, and its extraction matches the schematic in netgen (``signoff run signoff/eisel_core.toml``, which also plants a fault with CFB's plates swapped and sees LVS fail). Extraction is capacitance only.

.. image:: layout.png

- Branch N's stacks share one diffusion between each outer device and its cascode, with 5 um fingers for MP1 and MP1C and 4 um for MN1 and MN1C, and two shorted dummies at each end. MN1 and MN1C alternate in periods of four fingers. MP1 and MP1C (96 and 144 fingers) alternate periods of four and six fingers (outer, two or four cascode, outer), spread symmetrically, so every outer finger shares its drain with a cascode. The sensor's stacks are built the same way at a quarter of the fingers.
- The RF nets stay in the two channels beside branch N. The channel above holds fb, outpi, gg, OUTP and OUTN, with CON and COP at its two ends and MN2, RP and C3 beside COP. The channel below holds gn, ln and RFIN, over C1 and CLN.
- The bank's ten units and a dummy at each end stand in one row, all in one direction, beside their five switches.
- The sensor's devices and the core's bias devices share rows of their own kind (PMOS, NMOS, resistors of one width), in the core's orientation.
- Only VSS taps the substrate. Ports are labelled on metal 2 in the top cell.

The table below gives the wiring's effect on the earlier circuit, before the cascode bias servo, and has not been repeated on the present one. Every figure in it is from that circuit: extracted from the main run in ``.ci/run`` at commit 070024d, at code 2 and 2, against the schematic with estimated wire loads (``signoff sim signoff/eisel_schematic.toml trim --corner tt,ss_cold,ss_hot,ff_cold --samples 0``, run with the nominal codes before the network was committed). The present circuit's extracted figures are those of the Results table, where the amplitude imbalance reaches 1.38 dB at ff_cold, 0.12 dB inside its row.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - gain at 1 GHz, dB
     - 20.30 / 20.67
     - 21.58 / 21.96
     - 19.01 / 19.51
     - 21.28 / 21.52
   * - NF at 1 GHz, dB
     - 2.97 / 2.76
     - 2.22 / 2.06
     - 4.00 / 3.70
     - 2.06 / 1.92
   * - worst S11 in band, dB
     - -21.0 / -18.7
     - -18.7 / -16.4
     - -15.4 / -20.8
     - -15.1 / -14.4
   * - amplitude imbalance, dB
     - 0.58 / 0.46
     - 1.03 / 0.65
     - 1.09 / 0.78
     - 0.90 / 0.83
   * - phase error, degrees
     - 7.0 / 5.3
     - 8.6 / 6.4
     - 5.2 / 3.8
     - 8.2 / 6.2

Each cell gives extracted / schematic, both on the earlier circuit. There the wiring cost 0.24 to 0.50 dB of gain and 0.14 to 0.30 dB of NF, and it added 1.4 to 2.2 degrees of phase error on OUTP, whose node sees R_P with the mixer. With the first drawing, removing capacitances one at a time put most of the gain loss on OUTP, outpi and the bottom plates of C1 and C2. The present drawing was split that way for the phase error only. COP is 2.8 pF against CON's 7.3 pF, so that its series reactance offsets that lag (see the design failures, section Output phase on the extracted core). The first drawing of the core, with the first-cut circuit, lost 1.7 to 2.0 dB of gain to its longer routes.

Known limits
------------

- The kit-corner dies in the training set carry no local mismatch, so a die at an ss or ff corner with mismatch can read outside the training range. In one run of the trim bench with eight mismatch samples at each of the four corners (``signoff sim signoff/eisel.toml trim --corner tt,ss_cold,ss_hot,ff_cold``, outside CI), 15 of the 24 samples at ss_cold, ss_hot and ff_cold were flagged, and none of the 8 at tt. The pick still returned a code for each, and the largest model gain error over the 32 samples was 0.30 dB.
- Over 100 mismatch samples at tt (``make mismatch``), 2 read outside the training range. The range is the extremes of 509 training dies, so a new die falls outside it in one reading with a chance of about 2 in 510, and in one of ten readings in about 4 dies of 100.
- The sensor holds no copy of the core's signal capacitors, so the capacitor draw is invisible to the network.
- At the test condition every held-out die passes at every code, so pick_pass_pct is 100% and the pass ratios do not tell the pick from no trim. The corners that matter for the pick are covered by the trim map's guard band instead.
- Ten codes with low bias are kept out of the pick, because their NF at ss_hot is within 0.15 dB of the 4.3 dB NF target or above it, although they meet the specification's 5 dB.
- At the crossing of ff, -40 C and 1.98 V with low passives the amplitude imbalance on the extracted core is above the 1.5 dB of its own row (``make crossings``). It is left for the redraw of the core's RF nets, which sets it.
- The tester must hold IREF within 99 to 103 uA, much tighter than the operating +-10%, because the kit-corner dies of the training set lie on the edges of the training range.
- A sensor node with a high source resistance reads low into the tester's 1 Mohm. It is systematic, because the benches read through the same load.
- At ss and at sf with -40 C, VCP sits 27 and 7 mV above VSS, where MPCO is nearly off and RCS holds it, so the cascode bias has no range left below it there. The headroom row still holds at those corners (0.137 and 0.168 V).
- IIP3 at 500 MHz is -9.25 dBm at tt, below the -8 dBm of the stretch row (Results).
- On the extracted core the sensor's cascode bias servo has less than the 45 degrees of phase margin that its own row asks on the schematic, and rings before it settles (Stability).
- The noise figure is an estimate from .noise. The mixer is modelled by its switches held on, each into a noiseless 1 kohm.
