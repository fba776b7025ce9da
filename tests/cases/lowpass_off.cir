Differential gain 10 and core gain 6 through a 1k 0.2p lowpass behind 100 ohm in parallel with 1 pF, band edges between grid points
* source and pad
vsrc emf 0 dc 0 ac 1
rsrc emf src 50 noisy=0
vsense src in 0
rload in 0 100
cload in 0 1p

* filter
ebuf drive 0 in 0 1
rfilter drive lp 1k
cfilter lp 0 0.2p

* outputs
eoutp outp 0 lp 0 5
eoutn outn 0 lp 0 -5

* core outputs
excore xp 0 lp 0 3
excoren xn 0 lp 0 -3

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
