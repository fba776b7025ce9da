Ideal outputs with gains 4 and -2 in high gain and 1 and -0.5 in low gain, a 12.04 dB step
.param state=1

* source and pad
vsrc emf 0 dc 0 ac 1
rsrc emf src 50 noisy=0
vsense src pad 0
rbond pad in 10
rload in 0 90

* outputs, scaled by a quarter in low gain
eoutp outp 0 in 0 {4/state}
eoutn outn 0 in 0 {-2/state}

* core outputs
excore xp 0 in 0 {3/state}
excoren xn 0 in 0 {-1.5/state}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Write high gain
ac lin 21 2e8 2.2e9
let in = v(in)
let pad = v(pad)
let ipad = i(vsense)
let xp = v(xp)
let xn = v(xn)
wrdata ac_high.dat in outp outn xp xn pad ipad

* Write low gain
alterparam state = 4
reset
ac lin 21 2e8 2.2e9
let in = v(in)
let pad = v(pad)
let ipad = i(vsense)
let xp = v(xp)
let xn = v(xn)
wrdata ac.dat in outp outn xp xn pad ipad
.endc
.end
