Design failures
===============

Each note gives what failed, the cause and the fix. Figures come from ngspice on the schematic at the corner named, in the project's benches or in exploratory decks run while designing that are not kept, as each note says.

Branch N starved by its own mirror
----------------------------------

In the first exploratory deck of the core, branch N drew about 1 mA instead of 3 mA. VCP held MP1's drain 0.13 V below VDD, so MP1 sat in triode, and the plain bias diode did not see that drain voltage. We gave the diode a cascode at VCP (MPB with MPBC), so MPB sees MP1's drain voltage, and sized every bias device at the density of the device it copies.

Noise from the bias network
---------------------------

In the same exploratory deck, with the cascode gates undecoupled, MPN, MPB, MPD and the VCP sink together added 0.9 to the noise factor at tt. The noise on VCN and VCP reached the output through the cascodes. Each bias node now has a 2 pF MIM to its rail, and their parts fall under 0.01.

NF above 4 dB with branch N loaded only by the mixer
----------------------------------------------------

In the exploratory deck the mixer's 535 ohm was the only load at OUTN, so A_N reached 9 to 15. Branch N's noise then stood against a comparatively small branch-P signal, NF was 4.2 to 5.5 dB at tt, and MN1 alone added 0.7 to 1.3 to the noise factor. An AC-coupled shunt at OUTN (RLN in series with CLN to VSS) sets A_N near 4 to 5. With RLN at 100 ohm the noise factor fell to 2.0 at tt (NF 3.0 dB).

S11 of -8 dB at 100 MHz
-----------------------

With CLN at 10 pF the shunt at OUTN lifted off below 160 MHz, A_N rose and the input conductance with it. CLN is 20 pF.

Negative input resistance below the band
----------------------------------------

The stability bench gave mu = -0.99 at 10 MHz. The real part of Z11 was -8 ohm. C1, C2 and C3 with their 20 kohm bias resistors put corners near 3 and 8 MHz, and below the band the feedback loops turned the input negative. Raising RB1, RB2 and RB3 to 60 kohm and then 120 kohm, with the output coupling caps at 7.3 pF, made the 10 MHz to 20 GHz row pass (1.009 at ss_hot), but only moved the fault below its range: a second look swept from 1 kHz and found mu = -0.9998 near 1 MHz at every corner, with Re(Zin) down to -55 ohm. Trials on one corner showed that RB1, the self-bias resistor from OUTN to MN1's gate, sets it. A large RB1 leaves MN1's local loop with a phase lead that the other paths do not damp. RB1 is now 11 kohm (RB2 and RB3 stay at 120 kohm), and mu is at least 1.013 from 10 MHz to 20 GHz and 1.0001 from 1 kHz to 10 MHz at every corner and code. The stability bench now sweeps from 1 kHz and prints both ranges. Note that mu stays within 0.02 of 1 at 10 MHz and within 0.001 at 1 kHz, because both ports are almost lossless there.

Start-up measured against the bench's DC block
----------------------------------------------

The start-up bench took the final values from the last microsecond of an 8 us run. The bench's 1 uF DC block charged through 50 ohm for almost a millisecond, so at ss_cold the supply current was still 4.8% off its operating point when the bench reported 1.96 us. The bench now takes every final value from an operating point at the same corner, watches RFIN too, and fails if anything is still outside 2% at the end of the run. The off-chip DC block in every bench is 1 nF (1.6 ohm at 100 MHz), which charges in about a microsecond.

Headroom at ss, 1.62 V, -40 C
-----------------------------

The headroom bench at ss_cold found four core devices out of saturation: the VCP sink MNS (-0.11 V), MPG (-0.06 V), MP1 (-0.04 V) and MPB (-0.02 V). VCP sat at 0.29 V, so the sink, an NMOS over a 3 kohm source resistor, had about 0.03 V across it. PMOS threshold at -40 C and the body effect on MP1C take most of the 1.62 V. The fixes were:

- VCP comes from a resistive divider under the MPD diode (RC 5.4 kohm over RCS 1.2 kohm), which needs no sink transistor and puts VCP near 0.1 V at ss_cold, so MP1 and MPB get about 0.33 V.
- MN2 runs at a lower density (24 x 1 um at 0.3 mA) and R_T is 1 kohm with RFIN near 0.3 V, so VBG drops and MPG keeps its saturation.
- RN is 2.4 kohm, which gives MPN 0.2 V of margin.

Still open: every device is saturated at ss_cold, but MP1 (0.117 V), MPB (0.145 V), sensor MPG (0.10 V) and sensor MP1 (0.124 V) sit less than the planned 0.15 V above saturation. At tt, MPBC (0.13 V in the sensor, 0.16 V in the core) and MN1 (0.157 V) are the closest.

S11 of -9.6 dB after the headroom fix
-------------------------------------

Doubling MN2's width and dropping R_T to 500 ohm took the input conductance to about 40 mS, and Rin to about 25 ohm at ff_cold. We halved MN2's current to 0.3 mA (MPG is one finger, 50 uA) and set R_T to 1 kohm and R_P to 2.66 kohm, which keeps RFIN and OUTP where they were. S11 returned to -13 dB at tt.

Common-gate noise not cancelled
-------------------------------

After the changes above, MN2 added 0.092 to the noise factor at tt against the 0.05 that the design review asked. A sweep of R_P and RLN showed the residue falling as A_N rises. RLN went from 100 to 160 ohm, and MN2's part is now 0.041 (0.094 at ss_hot).

A floating node after removing a device
---------------------------------------

While trying the VCP divider on a hand-edited netlist, the wire-load capacitor of the removed source resistor stayed on its node. The operating point failed as a singular matrix, ngspice fell back to a transient operating point, and it gave RFIN at 0.06 V with MN2 in triode. The estimate is regenerated from the schematic by tools/wireload.py, so only the hand-edited copy was hit. Note that the benches print operating points taken from a transient fallback as ordinary values, so a bench log with "Transient op" needs a look.

Feedback bank off by 6.7% at 1 GHz
----------------------------------

In a bank check run while designing (not kept), a first bank with W 40 switches read up to 6.7% above target at 1 GHz with RFIN held, and put 156 to 360 fF at RFIN. The switches are W 20, and every segment is trimmed for the on-resistance that its closed switch leaves in parallel at tt.

Still open: at 1 GHz the span of codes against code 2 is 2.3% short at tt. At the other corners the on-resistance leaves the trimmed value, and the error reaches 4.5% at ss_hot and 7.1% at ff_cold (rf_step row). The direction of the trim through the logic holds at every corner (rf_trim_direction).

Sensor reading through the mux
------------------------------

In a mux check run while designing (not kept), a sensor node with 20 kohm of source resistance read 27 mV low into the tester's 1 Mohm, and no passive mux can remove that divider. The switch itself adds under 0.4 mV at tt. We accept it as systematic, because the trim bench reads through the same mux into the same tester load. At ss, 1.62 V, -40 C both devices of a gate are nearly off near 0.9 V in, and the switch adds -25 mV, but the tester reads at 27 C and 1.8 V, where every process corner stays within 0.8 mV of the divider value.

IIP3 fell with the gain
-----------------------

IIP3 at 500 MHz, then read at -25 dBm a tone, fell from -2.2 dBm with the first core to -7.6 dBm as the gain rose from 20 to 22.7 dB with the larger RLN. It is the stretch row and gates nothing.

Stability figure read the bench's own output returns
----------------------------------------------------

The stability bench left OUTP and OUTN on 1 Mohm returns behind the coupling caps, and abs(S12) was about 1e-3, so mu was 1/abs(S22) of those resistors. The 1.0001 below the band and the 1.013 to 1.017 at the 10.013 MHz edge in the note on negative input resistance were the bench read back, and no internal loop was tested. The bench now keeps the mixer load on both outputs, drives RFIN, OUTP and OUTN one at a time from 1 kHz to 20 GHz, and forms the differential, single-ended and common-mode two-ports from the three-port. The internal loops have their own bench (loops), and a current kick at RFIN and OUTN has another (kick). In `signoff sim signoff/eisel.toml stability` on the schematic at the four locked corners, mu is 1.188 to 1.219 from 10 MHz to 20 GHz and 1.176 to 1.206 from 1 kHz to 10 MHz. Below the band mu is 1/abs(S22) of the mixer load, so that row now fails only where a port shows negative resistance.

Loop gains read with the RF source on
-------------------------------------

The first loop-probe runs, at tt on the schematic while the loops bench was written, gave a loop gain of about 0.84 at 180 degrees in band at every split, even through the 11 kohm RB1. The bench circuit's RF source still carried its AC drive, which added to each probe run. The loops bench now keeps the 50 ohm source as a termination with an AC value of 0, and the self-bias loop then crosses 0 dB near 16 MHz with 74 degrees of margin.

A note from ngspice cut a printed value
---------------------------------------

In the headroom bench at ff_cold (`signoff sim signoff/eisel_schematic.toml headroom` on the schematic), the log held "vdsat_replica_sensor_xmn2_2 = 6.88Note: Starting dynamic gmin stepping" with the rest of the number two lines later. ngspice buffers its output into a pipe but writes such notes to stderr at once, and the wrapper joined both into one pipe. The bench stopped on the non-number instead of reading 6.88 V. eisel/ngspice.py now captures the two streams apart, and the log holds stdout whole, then stderr.

Output balance at 1 GHz
-----------------------

The trim bench now prints the balance of OUTP against OUTN at 1 GHz with the mixer load. In `signoff sim signoff/eisel.toml trim` on the schematic with nominal codes, the amplitude imbalance is 4.72 dB at tt and 4.31 to 5.81 dB over the four corners, against the 1.5 dB of the balance_amplitude row. The phase error is 7.6 to 8.8 degrees, inside its 10 degrees. The cancelling ratio was set with no eye on balance. Still open, and listed as pending.

Headroom at bias codes 0 and 4
------------------------------

The headroom bench now runs bias codes 0, 2 and 4 with the sensor on. In `signoff sim signoff/eisel_schematic.toml headroom` on the schematic, the smallest margin above saturation is 0.109 V at tt (MN1, code 0), 0.046 V at ss_cold (MPG, code 4, with MP1 at 0.063 V), 0.050 V at ss_hot (MN1, code 0, with MP1C at 0.066 V at code 4) and 0.1004 V at ff_cold (MPBC, code 0). The headroom row asks 0.1 V, so ss_cold and ss_hot miss it. The cascode biases do not track the bias current. Still open, and listed as pending.

Resistor units a micrometre short
---------------------------------

The first ``signoff extract signoff/eisel_core.toml eisel_core`` stopped at xsensor/XRP, 45 um long in the schematic and 44 um in the layout. The layout script had split it into two units and divided its length in Tcl integer arithmetic, which drew two units of 22 um. Unit lengths are now divided as reals.

Via and metal 1 rules in the transistor wiring
----------------------------------------------

The first full-rule check of eisel_core (``signoff run signoff/eisel_core.toml --only drc``) found 3744 via1 enclosure errors (via.5a) and 192 via2 enclosure errors (via2.4a) in Magic, and 16 metal 1 width errors (met1.1, 32 m1.1 in KLayout's deck). A via1 on a finger column is 0.26 um wide and the column 0.23 um, so the column did not enclose the via at its corners. The metal 2 bars of the cascode gates were 0.26 um tall under 0.3 um via2 cuts. The metal 1 tie of each dummy gate overlapped the next column by 0.02 um and left a sliver. Every via1 on a column now has a metal 1 patch of its own width, the bars are 0.3 um tall, and a dummy tie covers both columns beside its finger.

Sensor load resistors in series units
-------------------------------------

The trim bench at tt on the extracted core (``signoff sim signoff/eisel.toml trim --corner tt``) read OUTP_S at 0.896 V against 0.918 V on the schematic. The sensor's R_P was drawn as two series units of 22.5 um, and every unit carries the model's contact heads at both ends. R_P and R_N of the sensor are now single units, and OUTP_S reads 0.916 V. The sensor's RC (92.58 um) stays three units, which leaves VCP_S 2 mV low. The bias resistors RB2 and RB3 are four units each, where the heads add under 1%.

Die parameters written after the model files
--------------------------------------------

The first version of the die machinery appended each die's global parameters as numeric .param lines after signoff's header. In the spread bench's own checks at tt (run while it was written), a die drawn at three sigma missed the kit's ss corner by 28% in NMOS current and 86% in PMOS current, and the res_high_po current did not move at all between dies. The model files derive parameters of their own from the corner parameters as they are read (sw_tox_lv from sw_tox_lv_corner, for example), so a later .param changes some terms and not others. The die's values now take the place of the kit's three parameter files in the header, ahead of the model files, and a die at three sigma meets each kit corner exactly.

Noise parts took minutes on the extracted core
----------------------------------------------

The first ``make spread`` on the extracted core simulated its 30 dies in about six minutes and then spent more than ten minutes in Python. The extracted netlist gives 12800 noise vectors, and the search for an element's parts compared every name with every other. The parts are now found from a set of name heads, and one die's noise file is read and split in 0.14 s.

Tool traps met
--------------

- Yosys does not expand environment variables in a script, so the Makefile links the kit's Liberty into build/logic first.
- With trapezoidal integration a switching check of the mirror, run while designing, showed a false 100 nA out of the powered-down sensor leg. The operating point gives 0.7 pA, and gear integration agrees.
- A vector made in one AC plot is out of reach by its bare name once a later AC run makes a new current plot, so the top bench names it by plot (ac1.rf_ratio_code0).
- A matched pad's NF equals its loss only at 290 K. At 27 C a 6 dB pad reads 6.11 dB after referral to 290 K, and the pad test checks that.
- ngspice 45 carries on after an unknown command ("altre: no such command available in ngspice"), an alter of a device that is not there ("Error: no such device or model name r9"), an alterparam of an unknown parameter ("command 'alterparam' skipped") and a print of a missing vector ("Warning from checkvalid"), with exit code 0. The wrapper fails the run on each, and tests/cases holds one deck for each.
- A measure whose window runs past the end of the run still prints a value, 0 when the whole window is past the end and the average of what is left when part of it is, and only the "from=" and "to=" beside it show it. Benches read measures through eisel.ngspice.measured, which compares that window with the one asked for.
- Magic reads ``box values`` in lambda but reports internal units until ``units internal`` is set, so the layout script sets it before it draws.


Replica sensor not a copy of the core
-------------------------------------

At the review of the first cut, the sensor's bias devices used 2.5 um fingers where the core uses 5 um (MND 2 um against 4 um, MPG 1.25 um against 5 um). At tt its branch N ran 8% under a quarter of the core's and its MN2 7% over, because narrow fingers have their own threshold. Its VCP divider had no switch, so with SENSE_EN low it still drew 32.6 uA. Every sensor device now has its core device's finger width and length. Branch N and branch P are a quarter, the VBP, VBG and VCP chains are whole copies (MPBC has three fingers, so no half exists), and the VCN chain is half. The sensor's resistors are core units in series, and the mirror's sensor leg went from 25 to 100 uA for the whole copy of MPB.

The first power-down, a ground switch under the resistor strings, still left 5.8 uA at ff, 85 C and 1.62 V (`signoff sim benches/crossings.toml sensor --corner ff_hot_low,ff_hot_high`). The off sensor leg's leakage was copied 12 times into MP1_S and into MPG_S and MN2_S. A 1 um PMOS in the mirror (MPOFF) now holds VBP_S at VDD, which left 2.9 uA. That was the idle mux's off gates, which leaked from OUTP_S, VCN_S and VCP_S, held high by their resistors from VDD, into the grounded SENSE_OUT. The resistor strings now hang from a header in the mirror (MPHEAD, 40 x 5 um), which SENSE_EN opens. The sensor bench gives 0.001 to 0.020 uA at the four corners and 0.70 uA at the ff and 85 C crossing, and the sensor nodes sit within 11.0 mV of the core's (sensor rows).

Read through the mux at ss, 1.62 V and -40 C, OUTN_S is 21 mV off its core node, because both devices of its transmission gate are nearly off near 0.87 V (see Sensor reading through the mux). The tracking row therefore compares the node itself, loaded by the mux and the tester, and the bench prints the mux reading beside it.

Outputs out of balance
----------------------

At tt and 1 GHz, abs(OUTP) was 8.54 and abs(OUTN) 4.96 per half EMF (4.7 dB), 172 degrees apart. RFIN sees RT (G_T), the feedback bank (G_F) and the boosted common gate (G_2). The common gate's noise cancels when A_N = R_L (Gs + G_T + G_F), and the outputs balance when A_N = G_2 R_L, where R_L is R_P with the mixer. With the match G_T + G_F + G_2 near Gs, both can hold only when RT and the bank supply none of the match. With about 5 of the 20 mS from them, cancelling set OUTP/OUTN near 25/15, the 4.4 dB seen.

We chose balance and gave up exact cancelling. MN2's current fell to 0.16 mA with RT at 2 kohm, so its gm and its uncancelled part stay small (0.035 of the noise factor at tt and 0.072 at ss_hot, against 0.043 and 0.098 before). RP is 1 kohm, RLN 116 ohm, and the bank 1.22 kohm at code 2. Runs below are a scratch AC deck with the trim bench's circuit, run while designing (not kept).

- The first balanced set (RT 2 kohm, RP 970 ohm, MNB 8 fingers) was -1.65 dB at ss_hot and +1.65 dB at ff_cold. The ratio is about gm2 R_L (1 + A_N) / A_N, so it follows MN2's gm/I over temperature and process. MNB is now one dense finger, so RFIN carries VGS(MNB) - VGS(MN2), which grows at ss and hot and steadies gm2. The spread fell to 1.6 dB.
- With RP at 2.66 kohm the phase error was 9.5 degrees at tt and 10.3 at ss_cold, because OUTP's own node (R_P with the mixer's switches) adds lag after the gate drive from OUTN. A 1 kohm RP brought it to 7.1 degrees at most.

The scratch deck now gives -0.42 dB and 6.4 degrees at tt, -0.62 dB and 7.1 at ss_cold, -0.73 dB and 5.1 at ss_hot, +0.86 dB and 7.0 at ff_cold, with NF 3.70 dB at ss_hot in the trim bench.

Headroom at the bias codes
--------------------------

At the review, ss_cold and code 4 left MPG 0.046 V above saturation and MP1 0.063 V, ff_cold and code 0 left MPBC 0.100 V, and ff, 85 C and 1.62 V took MPBC out of saturation (-0.029 V). A sweep at codes 0, 2 and 4 also found MN1 at 0.050 V at ss_hot and code 0. VCP came from a resistive divider under a diode, so it followed neither the PMOS threshold nor the code, and n1 was IBIAS times RN, which moves with the code and the resistor corner against the room it has. Windows for VCP, found by forcing it in a scratch deck, were 0 to 0.05 V at ss_cold and code 4 and a single point at ss_hot and code 4, so no generator could hit them with the first devices.

- MP1C and MPBC went to two thirds of the density of MP1 and MPB, which widened the windows to 0.06 V at ss_hot.
- Two PMOS diodes over a 92 kohm return gave every locked corner 0.107 V but left MP1 0.04 V at ff, 85 C and code 4, because VCP stayed put as the code rose.
- RCP above the diodes, carrying MNK's copy of the VBG branch, makes VCP fall about 15 mV a code. VCN is now fed from VDD through RNF, so n1 follows the supply and not the code, and MNB's dense diode keeps VBG under MPG.

The smallest margin over every core and sensor transistor at codes 0, 2 and 4 is now 0.112 V (MP1C, ss_hot, code 4), and 0.121 V at ff, 85 C and 1.62 V with low and high passives, in the same scratch deck (not kept). The headroom bench at nominal codes gives 0.148 V at worst (ss_hot).

Feedback bank step accuracy
---------------------------

The rf_step row (at most 2%) was open at 2.3% at tt, 4.5% at ss_hot and 7.1% at ff_cold. Three attempts were recorded, in copies of the rf_bank bench run while designing (not kept) unless a line names the bench.

1. The first bank at 10 MHz read 2.15% at tt, 3.9% at ss_hot and 6.6% at ff_cold, nearly its 1 GHz error. So the cause was the on-resistance of the closed shorting switches, which code 0 has four of and code 4 none, and which moves over the corners against segments trimmed for tt.
2. Tap switches from every tap to RFIN, gated so that code n connects tap n and every tap after it, with an always-on switch at the last tap, put one switch in every code's path. With 120 ohm units and 20 um switches the error was under 0.9% except at ss_hot (1.83%) and at ff and 85 C (1.70%), where code 4, through the always-on switch alone, stepped 11 ohm long.
3. The bank is now ten equal units (5.73 x 1.93 um, 182 ohm): four in series and two in parallel for the base, one for each segment, with five equal 25 um switches. The rf_bank bench gives 0.46% at tt, 1.02% at ss_cold, 0.91% at ss_hot and 0.61% at ff_cold, and 0.79% at ff and 85 C. The row is met, and its pending entry is removed.

Uneven margins
--------------

The first cut had 22.6 dB of gain against 13, while NF reached 4.67 dB at ss_hot with codes 0/0, S11 was -8.05 dB at ff_cold with codes 4/0, and IIP3 was -7.3 dBm against the -8 dBm stretch row. Branch N now carries 4.8 mA (9.6 mW at tt), RLN is 116 ohm and CLN 29 pF. In the sign-off run the nominal gain is 19.5 to 22.0 dB and NF 1.92 to 3.70 dB at the four corners, and IIP3 was -5.27 dBm at tt, read at -25 dBm a tone (`signoff sim signoff/eisel.toml iip3 --corner tt`). Over bias and RF codes 0, 2 and 4 the worst S11 is -10.7 dB (ff_cold, codes 4/0) and the lowest gain 17.65 dB (ss_hot, codes 0/0). NF at ss_hot with codes 0/0 is still 4.48 dB, above the 4.3 dB kept for the nominal code.

Lone via pads on the stacks' middle straps
------------------------------------------

The first full-rule check of the redrawn core (``signoff run signoff/eisel_core.toml --only drc``) found 45 metal 3 minimum-area errors in Magic (met3.6) and 15 in KLayout's deck (m3.6). The middle nets of the core's stacks (p1 and n1) no longer leave their devices, but every stub group still drew a via2 pad on the middle strap, 0.16 um² of metal 3 with nothing attached. A strap now gets its via and pad only where a stub leaves it.

Output phase on the extracted core
----------------------------------

With the revised circuit on the schematic, the phase error of OUTP against OUTN at 1 GHz is 5.4 to 7.5 degrees over the four corners (`signoff sim signoff/eisel_schematic.toml trim`). On the extracted core it missed the 10 degrees of the balance_phase row until the fourth attempt below. Scratch runs below are copies of the trim bench's AC circuit on copies of the extracted netlist under build/, run while designing and not kept.

1. The core was redrawn with the RF nets in the channels beside branch N. CON and COP are 2 by 2 blocks at the two ends of the row, facing each other across the channel that holds fb, outpi, gg, OUTP and OUTN, and MN2, RP and C3 sit beside COP. outpi's track is 10 um long. ``signoff sim signoff/eisel.toml trim`` on the extraction gives 12.7 degrees at tt, 14.3 at ss_cold, 11.2 at ss_hot and 13.7 at ff_cold, against 24.7 to 27.3 with the previous drawing. The amplitude imbalance is 0.71 to 1.21 dB, which meets its row. Removing parasitics one group at a time at tt found the cause. Without OUTP's capacitances the error is 5.4 degrees, without outpi's 10.7, without OUTN's 13.0 and without fb's 13.6. Nearly all of OUTP's load is the bottom plates of COP (60 fF to VSS), and with only the bottom plates left in the netlist the error is still 12.1 degrees. CON's equal plates cost nothing, because OUTN hangs on fb (about 80 ohm), while OUTP sees R_P with the mixer (about 350 ohm).
2. Which plate of COP and CON faces which node was tried by moving the plate capacitance in the scratch netlist. COP's plate on outpi gives 12.69 degrees and CON's plate on fb 12.71, because outpi and OUTP are one node at 1 GHz through COP's 23 ohm. The drawing was not changed.
3. RP and RLN were retuned in the scratch netlist, with the sensor's RP units following RP. The phase error falls only about 1.1 degrees for each quarter of RP taken away, because the mixer's 535 ohm, not RP, sets most of OUTP's node impedance, while the amplitude falls 0.55 dB. Bringing ss_cold under 10 degrees takes RP near 1.2 um, where the amplitude reaches -2.4 to -3.5 dB at the slow corners, and a shorter RLN recovers only about 0.5 dB at a cost in gain and S11 (RP 1.2 um and RLN 1.0 um give -1.9 to -2.5 dB, 5.8 to 9.9 degrees, and S11 of -10.3 dB at ss_hot). No pair met both rows at the four corners, so RP and RLN are unchanged.

4. COP was made smaller, which takes away bottom plate and adds phase lead through its own reactance into the mixer. At two units of 30 um (3.7 pF) ``signoff sim signoff/eisel.toml trim`` on the extraction gave 6.8 to 10.0 degrees, still missing at ss_cold. At two units of 26 um (2.8 pF) it gives 7.0 degrees at tt, 8.6 at ss_cold, 5.2 at ss_hot and 8.2 at ff_cold, with 0.58 to 1.09 dB of amplitude imbalance, and at 100 MHz the outputs stay within 1.33 dB and 5.1 degrees. Gain moved by under 0.1 dB, NF by under 0.04 dB and S11 by under 0.4 dB. COP is 2.8 pF while CON stays 7.3 pF, because OUTN hangs on the low impedance of fb and needs no lead.

Calibration dies on the extracted core
--------------------------------------

One die at 25 codes (the ten readings, then AC and noise at each code in one ngspice session) took 4.0 s on the schematic and 27.4 s on the extracted core, timed alone on this machine. Magic extracts every finger as a device of its own, so the core's 90 instances become 648 transistors, each with its own mismatch. Each operating point then takes 65 to 190 Newton iterations, and each of the ten readout points 250 to 370, with dynamic gmin stepping. At 560 dies the calibration bench would have taken about 32 minutes on 8 workers.

- KLU takes a quarter off the readout's operating points (4.4 s against 5.3 s for the ten), but ngspice runs noise only on its own solver, and switching solvers at every code cost more than it saved. The readout runs on KLU and the codes on the default solver.
- A DC sweep of the channel select (the select pins driven from one swept source) took as many iterations as ten separate operating points, so it was not kept. Node sets from a first operating point halved the iterations but took five times as long for each.
- Each training die is simulated at five codes, one of each bias and each RF code, on a diagonal that moves from die to die, so that each code meets 100 dies. The held-out dies and the kit-corner dies keep all 25 codes. A training die then takes about 9.5 s and a die at 25 codes about 27 s with eight running at once.

Noise plots filled the memory
-----------------------------

The first run of the calibration bench on eight workers was stopped by the kernel, which killed one ngspice for want of memory. Each noise analysis of the extracted core left a plot of about 150 MB in the session, so a die at 25 codes grew to 4.5 GB. Plots are now destroyed once their vectors are written to the raw files, and a die at 25 codes stays near 220 MB. The trim map bench was changed the same way.

Model gain error at a mismatch sample
-------------------------------------

The model_gain_error_mismatch row (at most 0.5 dB between predicted and simulated gain at the test condition with the picked code, over the 8 mismatch samples at tt) failed in the first whole run of ``.ci/run`` on a clean clone, at 0.5006 dB at sample 7. The calibration bench's own figure, the largest gain error over the held-out dies, was 0.495 dB, inside its row by 0.005 dB.

1. The first sensor read VR_S at the top of RBIAS, fed by MPG, a single 5 um finger at L 0.15 um that copies VBP at half the current with no cascode. A linear fit of each die's draws from the ten readings on the 500 training dies left 2.3% of the NMOS draw's variance and 1.2% of the PMOS draw's, but 35% of the resistor draw's, and the gain at one code follows the resistor draw (correlation 0.94 over the held-out dies). The network's held-out gain RMS error was 0.196 dB, and a linear fit at one code from the ten readings did no better (0.18 dB), so the readings, not the fit, set the error.
2. One RT unit (RI) now sits in the mirror's sensor leg below VBP_S, and VR_S is its bottom, so VBP_S - VR_S is the copy of IREF through the mirror's L 4 um leg times one RT unit. The resistor draw's variance left by a linear fit fell to 1.6%, the held-out gain RMS error to 0.122 dB, the largest held-out gain error to 0.316 dB, and the worst mismatch sample at tt to 0.136 dB. The drawn core passed DRC and LVS with RI at the first try (``signoff run signoff/eisel_core.toml --only drc,lvs``), and the sensor tracking row holds, with rbias_top, now off the mux, probed beside the core's vr.

Tie cell in the logic netlister
-------------------------------

A decoder row that leaves an output constant (code 4 of the bias legs at 0111, tried in a scratch copy of the RTL) stopped ``make logic`` with "pin HI of sky130_fd_sc_hd__conb_1 is in the kit's cell SPICE but not in the Liberty". Yosys writes pin directions only for the connected pins of a cell, and the netlister looked up the direction before its branch for the open side of a tie cell. The open side is now handled first, and tests/cases/tie_netlist.json holds a tie to each rail.

Latch passed synthesis as loops of gates
----------------------------------------

With a default row taken out of the bias decoder (tests/cases/latch_bias_default.patch), the frontend built the latch as four loops of logic. The script ran ``check -assert`` only after cell mapping, where the loops were no longer reported, and the reset test on the gate netlist found 6144 unknown output bits while the RTL run found none. The script now runs ``check -assert`` and refuses every latch cell before mapping, and the planted loop stops it with four problems. The reset test now samples every output 1 ps after the drive and at every later change, because it sampled once, 5 ns after the drive, and an unknown of 0.5 ns (tests/cases/short_unknown.patch) went through.

Logic bench applied half its vectors twice
------------------------------------------

The exhaustive testbench wrote a 12-bit loop into the 11 input bits, so its 4096 vectors were 2048 words applied twice. The loop is now sized from the input width, and both testbenches count the distinct words read back from the pins (2048), which the bench checks against every word of 11 bits.

Routed netlist not simulated
----------------------------

The OpenROAD flow resynthesises the RTL and adds port buffers, so the routed netlist is not the netlist that the top level simulates. In the flow bench's run at tt it holds 29 logic cells, among them o21ai_0 and or3b_4 that our script does not use, and 31 port buffers, where our own synthesis gives a different netlist of 29 cells. The flow bench now runs both logic testbenches on 6_final.v with the kit's cell models, and the routed_function and routed_reset rows hold them at zero.

Hold check that could not fail
------------------------------

The 2 ns input and output delays of the flow's constraints applied to min as well as max, so every hold slack was 4 ns plus the shortest path (4.22 ns at ff_n40C_1v95). The 2 ns now bound max only. OpenSTA checks no hold at a port with a max delay alone, so the min delays are given as 0. In the flow bench at tt the hold slack is 0.638 ns at ss_n40C_1v60 and 0.223 ns at ff_n40C_1v95, and setup is 3.698 and 5.359 ns.

Short order not checked through the logic
-----------------------------------------

The top bench compared RF codes 0 and 4 only, where every short is on or off. With the SHORT bus reversed in a scratch copy of eisel_top, its span stayed 1.859 and only the gain moved (20.29 to 19.68 dB at tt). The bench now sets all five RF codes on the pins and compares each bank ratio to code 2 with 0.7, 0.85, 1, 1.15 and 1.3 (rf_trim_steps row, at most 2%). On the extracted core it reads 0.23% at tt, and the reversed bus gives 43.0%.

Cascode bias at the skewed corners
----------------------------------

The headroom row (each core and sensor transistor at least 0.1 V above saturation at bias codes 0, 2 and 4) was first run at the kit's skewed process files and at fast and hot with a high supply. ``signoff sim signoff/eisel_schematic.toml headroom`` on the schematic misses at two corners. At fs, -40 C and 1.62 V, MP1C's margin is 0.060 V at bias code 4, and at ff, 85 C and 1.98 V, MPBC's is 0.057 V at bias code 0. At fs, 85 C and 1.62 V it holds at 0.106 V, set by MP1 at code 4. The sensor's copies follow, with MP1C at 0.086 V and MPBC at 0.074 V.

The cause is the cascode bias. vcp sits two diode drops (MPD1 and MPD2) below vcp_top, and the diodes carry only 0.4 to 7 uA through RCS, so they run in weak inversion and VDD - vcp follows twice the PMOS threshold. At fs and -40 C both thresholds are high, vcp falls to 0.04 V and the diodes are nearly cut off, so MP1C's drain is held too close to its source. At 1.98 V the channel-length modulation of MPG and MNK (both at L 0.15 um) raises the current in RCP, and vcp sits 1.30 V below the supply against 1.19 V at fs, 85 C and 1.62 V, which leaves MPBC short. The two skewed hot and cold corners want vcp to move in opposite directions: at fs and -40 C it must rise by at least 40 mV, and at fs and 85 C it may rise by no more than 6 mV.

1. Sizing within the present generator was swept on copies of the schematic netlist at the nine corners (the four locked ones, fs and sf at -40 C and 85 C, and ff at 85 C and 1.98 V). RCS at 46, 30 and 20 um lowered the worst margin to -0.017, -0.064 and -0.109 V. MPD2 at 20 or 80 um gave 0.030 and 0.068 V, RCP at 5 or 15 um 0.043 and -0.008 V. MPD1 at 20 or 40 um with MPD2 at 80 or 160 um and RCP at 10 or 16 um gave at best 0.067 V (MPD1 40 um, MPD2 80 um, RCP 16 um), with fs at -40 C and 85 C still below 0.1 V.
2. MPD1's gate was tied to vcp, so that the two diodes act as one device of twice the length with one threshold, and RCP was lengthened (30 to 60 um) to make up the lost drop. MPD1 then runs in triode by design, which the row counts as a miss (0.009 V at best with RCP at 30 um), so this was not kept.

No sizing of that generator was kept, so the generator itself was replaced. A review of the plan forced vcp from a source at the two corners on the schematic. At fs, -40 C, 1.62 V and code 4, MP1C reaches 0.1 V only with vcp above about 0.09 V, and MP1 falls to 0.1 V at about 0.245 V. At ff, 85 C, 1.98 V, code 0 (MPBC) asks for vcp at or above 0.733 V, and code 4 (MPB) at or below 0.774 V. A transistor that sinks the generator's current at vcp has vcp across it, and the NMOS saturation voltages there are 0.059 to 0.126 V, so such a sink takes most of the window. Each attempt below was run on copies of the schematic netlist at the nine corners, with the headroom row's smallest margin as the figure.

3. One PMOS diode at a current set from IBIAS, in the usual low-voltage cascode form, with RCP, MNK and RCS kept: 0.016 V at best.
4. The same diode with an NMOS sink and a resistor divider: 0.012 V at best, because the sink runs out of headroom at vcp.
5. A servo that holds a replica PMOS at IBIAS's current density. With an NMOS follower at its output, MPC itself fell out of saturation (0.007 V). With a PMOS output and an offset scaled by the bias code, 0.066 V. With an ideal constant offset in place of the divider, 0.104 V, which bounds this form.
6. The servo with a PMOS output and a fixed offset from a divider, which was kept. RCT and RCF set vct a fixed share of VDD below the supply. MPCL copies MPB's current density from IBIAS into vce, and MNCD and MNCE compare it with MPC's current, so the loop sets MPC's current to MPCL's and vcp one PMOS threshold and MPC's overdrive below vct. MPCO drives vcp against RCS, a resistor sink that needs no headroom. VDD - vcp is then the divider's drop plus one threshold plus an overdrive that scales with the bias code, as MP1C's saturation voltage does. The replica sensor holds the same devices fed from SENSE_VDD and SENSE_GND.

With the last generator, ``signoff sim signoff/eisel_schematic.toml headroom`` meets the row at all nine corners. The smallest margin is 0.108 V (MP1C at fs, -40 C, 1.62 V, code 4), and ff at 85 C and 1.98 V gives 0.130 V (MPBC, code 0). The vcn chain (RNF, MND, RN) was checked the same way and kept, because MN1C's margin is at least 0.183 V, MN1's at least 0.120 V and MND's at least 0.645 V at every corner, in the core and the sensor. The servo's loop is in the loops bench, split at MPCO's gate (see the next section).

Cascode bias servo in the sensor without decoupling
---------------------------------------------------

The loops bench was given the cascode bias servo of the core and of the sensor, each split at MPCO's gate. The core's servo has 62.9 degrees at worst (ss_hot), because CDP sets its dominant pole at vcp. The sensor's copy had no capacitor and showed 20.4 degrees at 213 MHz at tt, so a step on SENSE_EN or a kick from the mux could ring on VCP_S. CDP_S (a 1 pF MIM capacitor from VCP_S to VSS) was added, and the sensor's servo now has at least 56.5 degrees at the nine corners (ss_hot), with the loop_margin row met.

Sensor current with SENSE_EN low
--------------------------------

The sensor_off_current row (at most 1 uA) missed at ff, 85 C, 1.98 V with 5.51 uA, and the new cascode bias first made it worse (7.64 uA at ff, 85 C, 1.98 V and 2.28 uA at fs, 85 C, 1.62 V). The sensor bench now prints the off current by path (the sensor's VDD pin, its strings through SENSE_VDD, MPOFF's drain, the mux's VDD and the mirror's VDD, which holds MPOFF and the header). An operating point with SENSE_EN low showed where it flows. PMOS devices at L 0.15 um leak 52 nA per um with 1.98 V across them at ff and 85 C, against 2.6 pA per um at L 0.25 um and 0.13 nA per um at L 0.2 um (single devices at W 1 um on the kit's ff models).

1. The sensor's MPCO had its source on VDD, and with SENSE_EN low its gate (vce) fell to 0.75 V, so it drove VCP_S and, through RCS, the floating SENSE_GND and every string in the sensor. MPCO's source was moved to SENSE_VDD, so it stops with the header. ff, 85 C, 1.98 V: 5.19 uA (sensor 0.45, strings 0.65, MPOFF 4.09 uA).
2. MPOFF holds VR_S and VBP_S at VDD, and the PMOS of mux channels 5 and 9 leaked about 2 uA each into the idle switch, which grounds SENSE_OUT. The mux PMOS went from L 0.15 to 0.25 um: 0.93 uA (sensor 0.35, strings 0.58, MPOFF 0.003 uA). That raised the mux's reading error at -40 C (22.0 to 28.1 mV at ss_cold, 15.5 to 33.1 mV at sf_cold), so the PMOS settled at W 96, L 0.2 um and the NMOS went from W 20 to 26 um, which gives 22.8 and 15.5 mV.
3. The header MPHEAD (W 200, L 0.15 um) leaked 0.58 uA into the strings. It went to W 320, L 0.25 um: 0.137 uA, and 0.382 uA once CDP_S was added.

At the nine corners the row now reads at most 0.382 uA (ff, 85 C, 1.98 V), of which 0.379 uA is the sensor's VDD pin. An operating point at that corner gives 0.08 uA (MP1_S and MPG_S). The rest is MP1_S's leakage still charging P1_S and OUTN_S in the last 2 us of the transient. sensor_tracking stays met (at most 15.4 mV).

A frequency that is not a number read as a sweep point
------------------------------------------------------

A raw file in ASCII form with nan or inf among its values was read without error, and the measurement code took it as a number. ``point_at([1e8, nan, 1e9], 1e9)`` returned the NaN point, because numpy's argmin returns the first NaN and a NaN distance never fails the check against the 0.1% slack, so a sweep with a NaN frequency could hand on the gain of another point as the gain at 1 GHz. The smallest mu, the loop margin and the settling time took a NaN axis the same way. The raw reader now refuses any value that is not finite, in ASCII and binary plots, and so does every function that takes a frequency or time axis (point_at, in_band, mu_min, the loop margin, settle_time, ring_down and the two-tone amplitudes), as well as the printing of every bench figure.

Readings on the edge of the training range
------------------------------------------

The range flag compared each reading with its training range and no more. The corner dies were training dies themselves, so the readings at the four corners lay 0.02 to 0.34 uV inside the range, and any change to the circuit could fail the readings_in_range row without any loss of accuracy. A reading may now lie up to 1 mV outside its range (RANGE_MARGIN_V in the model), and the trim bench prints the distance to that widened range as range_margin_mv. The margin is small because the network extrapolates steeply: 10 mV beyond the range moves the predicted gain by 3 to 3.5 dB, against about 0.7 dB inside it.

Operating points twice as slow with the new cascode bias
--------------------------------------------------------

After the cascode bias servo and the sensor's power-down were built, one held-out die of the calibration bench (25 codes) took 58 s in ngspice alone on one core, against 26 s for the same die deck on the circuit before them. Every operating point of the die (ten readings, then one each for the AC and noise runs of every code) failed direct Newton from the zero start after its 100 iterations and then converged by dynamic gmin stepping, in 52 of its 60 operating points against 9 before. Swapping single blocks back showed no single cause (the new core alone, or the new mirror alone, each brought the gmin stepping back). Every deck made by eisel.top.circuit now holds ``.option noopiter``, so ngspice starts with gmin stepping. The readings are unchanged to the last printed digit and the die takes 40 s.

Planted mux fault that no longer applied
----------------------------------------

The first ``.ci/run`` on a clean clone after the mux was resized (commit f24bb26) met all 31 spec items of the main configuration and then stopped with SIGNOFF FAIL, because the planted fault tests/faults/mux_channels_swapped.patch still carried the old transistor lines as context and no longer applied. ``.ci/run`` stops at the first configuration that fails, so the drawn-core and schematic configurations did not run. The patch was rebuilt from the present schematic (commit 3ceff56), and the fault check and the other two configurations were run again on that clone.
