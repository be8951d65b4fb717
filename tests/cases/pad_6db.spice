matched 6 dB pi pad, noise and gain at three temperatures
.param z0=50 k={pwr(10, 6/20)}
.param rshunt={z0*(k+1)/(k-1)} rseries={z0*(k*k-1)/(2*k)}

vsource src 0 dc 0 ac 1
rsource src in {z0}
rshunt1 in 0 {rshunt}
rseries in out {rseries}
rshunt2 out 0 {rshunt}
rload out 0 {z0} noisy=0

.control
set appendwrite
option temp=16.85
noise v(out) vsource lin 1 100meg 100meg 1
write pad_6db.raw
option temp=27
noise v(out) vsource lin 1 100meg 100meg 1
write pad_6db.raw
option temp=85
noise v(out) vsource lin 1 100meg 100meg 1
write pad_6db.raw
ac lin 1 100meg 100meg
write pad_6db.raw v(out) v(src)
.endc
.end
