resistive stand-in for the bench circuit whose figures follow the code pins

* A pin at 1.8 V makes each b source a short of about 0.6 micro-ohm, and a low pin leaves it open.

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

* INPUT: 100 OHM, AND 200 OHM MORE IN PARALLEL WITH BIAS_CODE1 HIGH
rin rfin 0 100
rin_extra rfin in_extra 200
bbias in_extra 0 i = v(in_extra) * v(bias_code1) * 1e6

* OUTPUTS: 5 AND -4 TIMES RFIN, OUTP HALVED WITH RF_CODE1 HIGH
eoutp outp_drive 0 rfin 0 5
routp outp_drive outp 100 noisy=0
rloadp outp 0 1g noisy=0
rload_extra outp load_extra 100 noisy=0
brf load_extra 0 i = v(load_extra) * v(rf_code1) * 1e6
eoutn outn 0 rfin 0 -4
