two resistors of ratio 3 sharing one output node
vin in 0 dc 0 ac 1
r1 in out 1k
xload out 0 load
rprobe out 0 1meg noisy=0

.subckt load a b
ra a b 3k
.ends

.control
noise v(out) vin lin 1 1meg 1meg 1
noise v(out) vin dec 2 1k 1meg 1
write noise_pair.raw noise1.all noise2.all noise3.all
.endc
.end
