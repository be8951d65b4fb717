Eisel datasheet
===============

Eisel amplifies a single-ended RF input from a 50 ohm source into a differential output for a passive mixer, from 0.1 to 1 GHz. Branch N, a cascoded push-pull inverter, gives the inverted output OUTN and most of the transconductance. Branch P, a common-gate NMOS with its gate driven from OUTN, gives OUTP and the input match together with the feedback bank. The common-gate device's channel noise appears at RFIN and OUTP with opposite signs and cancels in OUTP - OUTN. What remains is mostly branch N's own noise.

All figures here are from ngspice on the schematic with estimated wire loads, in the sign-off run of this commit, unless a line names another run. Nothing is drawn or extracted yet. The trim bench applies the nominal codes (bias 2, RF 2), because the calibration network does not exist yet.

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
     - RF input, 50 ohm source, DC block off chip; sits at about 0.3 V
   * - OUTP, OUTN
     - out
     - to the passive mixer through 7.3 pF MIM caps
   * - IREF
     - in
     - 100 uA reference current from the bench, into an NMOS diode
   * - BIAS_CODE[2:0], RF_CODE[2:0]
     - in
     - static trim codes
   * - SENSE_EN, SENSE_SEL[3:0]
     - in
     - sensor power and mux channel; 10 to 15 select nothing
   * - SENSE_OUT
     - out
     - test pin for a DC voltmeter; grounded when no channel is selected

Trim codes
----------

Codes 5 to 7 decode as code 2. The bias code switches 3-unit legs of the mirror on top of a 14-unit base leg (unit 5 uA). The RF code closes 4-n shorting switches across the 0.15 RF segments of the feedback bank.

.. list-table::
   :header-rows: 1

   * - code
     - mirror legs on
     - I_BIAS
     - bank switches closed
     - RF
   * - 0
     - none
     - 70 uA
     - four
     - 0.7 RF (1050 ohm)
   * - 1
     - leg 0
     - 85 uA
     - three
     - 0.85 RF
   * - 2
     - legs 0, 1
     - 100 uA
     - two
     - 1.5 kohm
   * - 3
     - legs 0 to 2
     - 115 uA
     - one
     - 1.15 RF
   * - 4
     - all four
     - 130 uA
     - none
     - 1.3 RF (1950 ohm)

Branch N carries 36 times I_BIAS, and the common-gate device 3 times. The rf_bank bench gives RF at code 2 as 1511 ohm at 1 GHz with both ends held, and the codes within 2.3% of their ratio to code 2 at tt (7.1% at ff_cold, see below).

Performance
-----------

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - gain at 1 GHz (dB)
     - at least 13
     - 22.6
     - 23.9
     - 21.7
     - 23.2
   * - NF at 1 GHz (dB)
     - at most 5
     - 2.91
     - 2.20
     - 3.85
     - 2.07
   * - S11, 0.1 to 1 GHz (dB)
     - at most -7
     - -12.4
     - -9.92
     - -16.0
     - -9.86
   * - power, sensor off (mW)
     - at most 20 at tt
     - 7.9
     - 6.7
     - 7.0
     - 9.1
   * - transient gain, whole circuit (dB)
     - at least 13
     - 22.6
     - 23.9
     - 21.7
     - 23.2
   * - mu, 10 MHz to 20 GHz, 25 codes
     - at least 1
     - 1.017
     - 1.021
     - 1.013
     - 1.019
   * - mu, 1 kHz to 10 MHz, 25 codes
     - own row, at least 1
     - 1.0001
     - 1.0001
     - 1.0001
     - 1.0001
   * - start-up (us)
     - at most 5
     - 1.19
     - 2.31
     - 1.03
     - 1.39

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C), ss_hot (1.62 V, 85 C, low R and C) and ff_cold (1.98 V, -40 C, high R and C). Over eight fixed-seed mismatch samples at tt the worst gain is 22.46 dB, NF 2.97 dB and S11 -11.7 dB. IIP3 at 500 MHz is -7.3 dBm at tt (stretch row). The power at ss_cold, ss_hot and ff_cold is printed by the trim bench and not held to a limit.

Noise budget
------------

The trim bench lists each device's part of the noise factor at 1 GHz, in units of the source's own noise at the simulation temperature. At tt the parts add to 0.92, and referred to 290 K the noise factor is 1.95 (NF 2.91 dB).

.. list-table::
   :header-rows: 1

   * - device
     - part
   * - MN1 (branch N NMOS)
     - 0.479
   * - MP1 (branch N PMOS)
     - 0.170
   * - R_T
     - 0.050
   * - MN2 (common gate, cancelled)
     - 0.043
   * - R_P
     - 0.032
   * - feedback bank resistors
     - 0.061
   * - RLN (two halves)
     - 0.041
   * - RB1
     - 0.010
   * - the rest, mixer switches included
     - 0.035

MN2's part rises to 0.098 at ss_hot, where the noise factor is 2.43.

Sensor
------

The tester reads the ten nodes through the mux at 27 C and 1.8 V, into 1 Mohm and 10 pF. The table gives the readings from the trim bench's sensor session, with each corner's process and passive corner.

.. list-table::
   :header-rows: 1

   * - index
     - node
     - tt (V)
     - ss, high R (V)
     - ss, low R (V)
     - ff, high R (V)
   * - 0
     - RFIN_s
     - 0.327
     - 0.358
     - 0.292
     - 0.352
   * - 1
     - OUTP_s
     - 0.918
     - 0.841
     - 1.016
     - 0.847
   * - 2
     - OUTN_s
     - 0.803
     - 0.829
     - 0.833
     - 0.774
   * - 3
     - N1_s
     - 0.276
     - 0.298
     - 0.241
     - 0.309
   * - 4
     - P1_s
     - 1.212
     - 1.263
     - 1.258
     - 1.163
   * - 5
     - VBP_s
     - 0.848
     - 0.777
     - 0.778
     - 0.928
   * - 6
     - VBG_s
     - 1.182
     - 1.249
     - 1.174
     - 1.178
   * - 7
     - VCN_s
     - 1.093
     - 1.152
     - 1.086
     - 1.096
   * - 8
     - VCP_s
     - 0.156
     - 0.147
     - 0.141
     - 0.171
   * - 9
     - VR_s
     - 0.334
     - 0.359
     - 0.285
     - 0.373

The sensor draws about 0.9 mA when SENSE_EN is high (the start-up bench's operating point, 5.33 mA at tt with the sensor on, against 4.4 mA from the trim bench's power with it off).

Headroom
--------

The headroom bench, run by hand at ss_cold (ss, 1.62 V, -40 C), finds every core and sensor transistor saturated. Four sit less than 0.15 V above saturation: MP1 (0.117 V), MPB (0.145 V), sensor MPG (0.100 V) and sensor MP1 (0.124 V). At tt the smallest margins are sensor MPBC (0.133 V) and MN1 (0.157 V).

Known limits
------------

- The feedback bank's codes are accurate at 10 MHz, but at 1 GHz the span against code 2 is 2.3% short at tt, and the switches' on-resistance moves the codes by up to 7.1% at ff_cold.
- mu stays within 0.02 of 1 at 10 MHz, and within 0.001 at 1 kHz, where the coupling caps leave both ports almost lossless.
- A sensor node with a high source resistance reads low into the tester's 1 Mohm (27 mV at 20 kohm). It is systematic, because the benches read through the same load.
