rc divider written as several plots, binary and ascii
vin in 0 dc 1 ac 1 sin(0 1 1meg)
r1 in out 1k
r2 out 0 3k
c1 out 0 1n

.control
op
ac dec 2 1k 10k
tran 10n 2u
noise v(out) vin dec 1 1k 100k 1
write divider.raw op1.all ac1.all tran1.all noise1.all noise2.all
set filetype=ascii
write divider.txt op1.all ac1.all tran1.all noise1.all noise2.all
.endc
.end
