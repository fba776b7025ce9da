OUTN through a 30 ps allpass: OUTP leads, core gain 4, band edges between grid points
* source and pad
vsrc emf 0 dc 0 ac 1
rsrc emf src 50 noisy=0
vsense src in 0
rload in 0 100

* allpass 2/(1+s*tau) - 1
ebuf drive 0 in 0 1
rfilter drive lp 1k
cfilter lp 0 30f
eallpass ap 0 vol='2*v(lp) - v(in)'

* outputs
eoutp outp 0 in 0 4
eoutn outn 0 ap 0 -2

* core outputs
excore xp 0 in 0 2
excoren xn 0 in 0 -2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 7 3e8 1.5e9
let in = v(in)
let pad = v(in)
let ipad = i(vsense)
let xp = v(xp)
let xn = v(xn)
wrdata ac.dat in outp outn xp xn pad ipad
.endc
.end
