deck whose include is absent
.include not_there.spice
vin in 0 1
r1 in 0 1k
.op
.end
