stand-in for the RF figures bench whose supply current starts high and settles in about 2 ns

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

* SUPPLY: 5 MA, AND 30 MA MORE AT POWER-UP THAT DECAYS WITH A 0.4 NS TIME CONSTANT
vsup vdd 0 1.62
rload vdd 0 324
istart vdd 0 exp(30m 0 0 0.4n 1 1)

* REFERENCE: 0.7 V AT 100 UA
iref 0 iref 100u
riref iref 0 7k

* 50 OHM SOURCE
vs src 0 dc 0 ac 2
rsrc src rfin 50

* INPUT AND OUTPUTS
rin rfin 0 75
eoutp outp 0 rfin 0 5
eoutn outn 0 rfin 0 -4
