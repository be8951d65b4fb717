stand-in for the bench circuit whose input match dips between the points of a coarse sweep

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

* 50 OHM SOURCE
vs src 0 dc 0 ac 2
rsrc src rfin 50

* INPUT: 60 OHM, WITH A 50 OHM TRAP OF Q 50 AT 354.81 MHZ (100 MHZ TIMES 10^0.55)
rin rfin 0 60
rtrap rfin trap_l 50
ltrap trap_l trap_c 1.12140u
ctrap trap_c 0 0.179424p

* OUTPUTS: 5 AND -4 TIMES RFIN
eoutp outp 0 rfin 0 5
eoutn outn 0 rfin 0 -4
