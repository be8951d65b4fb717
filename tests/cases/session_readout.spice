stand-in for the sensor mux: the reading tells the channel, the supply and the temperature apart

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

* SUPPLY, AWAY FROM THE TEST CONDITION UNTIL ALTERED
vsup vdd 0 1.62
.options temp=85

* 1 V AT 27 C, 10 MV MORE FOR EACH DEGREE ABOVE
it 0 tsense 1m
rt tsense 0 1k tc1=0.01

* READING: 0.1 V PER CHANNEL WHILE ENABLED, A FIFTH OF THE SUPPLY, 1% OF TSENSE
bsense sense_out 0 v = v(sense_en) / 1.8 * (0.1 / 1.8 * (v(sense_sel0) + 2 * v(sense_sel1) + 4 * v(sense_sel2) + 8 * v(sense_sel3))) + 0.2 * v(vdd) + 0.01 * v(tsense)
rtester sense_out 0 1meg noisy=0

* TWO 1 KOHM RESISTORS FOR A NOISE RUN AFTER THE READOUT
vnoise noise_in 0 dc 0 ac 1
rnoise1 noise_in noise_out 1k
rnoise2 noise_out 0 1k
