stand-in for the two-tone bench: a cubic whose gain starts 21 times high and settles with a 6 ns time constant

* PINS
vbias_code0 bias_code0 0 0
vbias_code1 bias_code1 0 0
vbias_code2 bias_code2 0 0
vrf_code0 rf_code0 0 0
vrf_code1 rf_code1 0 0
vrf_code2 rf_code2 0 0
vsense_en sense_en 0 0
vsense_sel0 sense_sel0 0 0
vsense_sel1 sense_sel1 0 0
vsense_sel2 sense_sel2 0 0
vsense_sel3 sense_sel3 0 0

* 50 OHM SOURCE INTO A MATCHED INPUT
vs src 0 dc 0 ac 2
rsrc src src_r 50
rin src_r 0 50

* OUTPUTS: 0.9 V PLUS AND MINUS HALF OF THE GAIN TIMES 10 X - 1500 X^3
bgain gain 0 v = 1 + 20 * exp(-time / 6e-9)
bdiff diff 0 v = v(gain) * (10 * v(src_r) - 1500 * v(src_r) * v(src_r) * v(src_r))
boutp outp 0 v = 0.9 + v(diff) / 2
boutn outn 0 v = 0.9 - v(diff) / 2
