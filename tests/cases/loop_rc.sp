one-pole loop gain of 1000 with its pole at 160 Hz
* known answer: unity gain near 160 kHz, phase margin near 90 deg
vin in 0 dc 0 ac 1
e1 mid 0 in 0 -1000
r1 mid out 1k
c1 out 0 1u
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
let loopgain = -v(out)/v(in)
wrdata bgloop.data loopgain
.endc
.end
