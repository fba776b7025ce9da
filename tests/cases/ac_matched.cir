Ideal outputs and core outputs behind a 50 ohm input
* source and pad
vsrc emf 0 dc 0 ac 1
rsrc emf src 50 noisy=0
vsense src pad 0
rbond pad in 10
rload in 0 40

* outputs
eoutp outp 0 in 0 4
eoutn outn 0 in 0 -4

* core outputs
excore xp 0 in 0 3
excoren xn 0 in 0 -3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 21 2e8 2.2e9
let in = v(in)
let pad = v(pad)
let ipad = i(vsense)
let xp = v(xp)
let xn = v(xn)
wrdata ac.dat in outp outn xp xn pad ipad
.endc
.end
