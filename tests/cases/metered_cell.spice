two loads on one 1 V supply, for the current meter tests

.subckt load_1k a b
r1 a b 1k
.ends

.subckt load_2k a b
r1 a b 2k
.ends

.subckt cell vdd vss
xlow vdd vss load_1k
xhigh vdd vss load_2k
.ends

vdd vdd 0 1
xcell vdd 0 cell
