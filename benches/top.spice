* Eisel top level in transient, 1 GHz tone at -40 dBm

.include $ROOT/build/logic/eisel_ctrl.spice
.include $ROOT/spice/eisel_top.spice

.param tone_amplitude=6.3246m
.param rf_bit0=0 rf_bit1=1 rf_bit2=0

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
iref 0 iref 100u

* CODE PINS: BIAS 2, RF 2, SENSOR ON AT CHANNEL 2, THROUGH 1 KOHM
vbias0 bias0_drive 0 0
vbias1 bias1_drive 0 {vdd}
vbias2 bias2_drive 0 0
vrf0 rf0_drive 0 {vdd*rf_bit0}
vrf1 rf1_drive 0 {vdd*rf_bit1}
vrf2 rf2_drive 0 {vdd*rf_bit2}
ven en_drive 0 {vdd}
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 {vdd}
vsel2 sel2_drive 0 0
vsel3 sel3_drive 0 0
rbias0 bias0_drive bias0 1k
rbias1 bias1_drive bias1 1k
rbias2 bias2_drive bias2 1k
rrf0 rf0_drive rf0 1k
rrf1 rf1_drive rf1 1k
rrf2 rf2_drive rf2 1k
ren en_drive en 1k
rsel0 sel0_drive sel0 1k
rsel1 sel1_drive sel1 1k
rsel2 sel2_drive sel2 1k
rsel3 sel3_drive sel3 1k

* 50 OHM SOURCE, DC BLOCK OFF CHIP
vs src 0 dc 0 sin(0 {tone_amplitude} 1e9) ac 2
rsrc src src_r 50
cblock src_r rfin 1n

xtop vdd 0 rfin outp outn iref bias0 bias1 bias2 rf0 rf1 rf2 en sel0 sel1 sel2 sel3 sense_out eisel_top

* PASSIVE MIXER: TWO SWITCHES ON EACH OUTPUT
xmixp1 outp vdd mixp1 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=12.58 ps=12.58
xmixp2 outp vdd mixp2 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=12.58 ps=12.58
xmixn1 outn vdd mixn1 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=12.58 ps=12.58
xmixn2 outn vdd mixn2 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=12.58 ps=12.58
rmixp1 mixp1 mix_bias 1k
rmixp2 mixp2 mix_bias 1k
rmixn1 mixn1 mix_bias 1k
rmixn2 mixn2 mix_bias 1k
vmix mix_bias 0 0.5

* TESTER VOLTMETER
rtester sense_out 0 1meg
ctester sense_out 0 10p

.control
* Vectors that the code loop fills must exist before the first analysis, in the
* constant plot, because ngspice cannot index a vector that it is creating.
let rf_ratio = vector(5)
let rf_wanted = vector(5)
let rf_wanted[0] = 0.7
let rf_wanted[1] = 0.85
let rf_wanted[2] = 1
let rf_wanted[3] = 1.15
let rf_wanted[4] = 1.3

tran 5p 14n
let vdiff = v(outp) - v(outn)
meas tran vout_pp pp vdiff from=10n to=14n
let gain_db = 20*log10(vout_pp/2/3.1623e-3)
print gain_db
meas tran sense_volts avg v(sense_out) from=10n to=14n

* FEEDBACK BANK THROUGH THE LOGIC
* The bank's resistance over its base segment (bank to tap0) at each RF code set
* on the pins. Code n closes 4-n shorts, so against code 2 it should step by the
* 0.15 of one of the bank's ten equal units: 0.7, 0.85, 1, 1.15 and 1.3.
foreach code 0 1 2 3 4
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4)
  alterparam rf_bit0 = $&bit0
  alterparam rf_bit1 = $&bit1
  alterparam rf_bit2 = $&bit2
  reset
  ac lin 1 100e6 100e6
  let rf_ratio[$code] = mag(v(xtop.xdrawn.xbank_bank) - v(rfin)) / mag(v(xtop.xdrawn.xbank_bank) - v(xtop.xdrawn.xbank_tap0))
  destroy
end
let rf_ratio_code0 = rf_ratio[0]
let rf_ratio_code4 = rf_ratio[4]
let rf_trim_span = rf_ratio_code4 / rf_ratio_code0
print rf_ratio_code0
print rf_ratio_code4
print rf_trim_span

setplot const
let rf_step = rf_ratio / rf_ratio[2]
print rf_step
let rf_step_error_pct = vecmax(100 * abs(rf_step / rf_wanted - 1))
print rf_step_error_pct
.endc
.end
