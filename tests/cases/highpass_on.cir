Differential gain 10 and core gain 6 through a 0.2p 1k highpass behind 20 ohm and 80 ohm in parallel with 10 nH, band edges on the grid
* source and pad
vsrc emf 0 dc 0 ac 1
rsrc emf src 50 noisy=0
vsense src in 0
rseries in shunt 20
rshunt shunt 0 80
lshunt shunt 0 10n

* filter
ebuf drive 0 in 0 1
cfilter drive hp 0.2p
rfilter hp 0 1k

* outputs
eoutp outp 0 hp 0 5
eoutn outn 0 hp 0 -5

* core outputs
excore xp 0 hp 0 3
excoren xn 0 hp 0 -3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 21 2e8 2.2e9
let in = v(in)
let pad = v(in)
let ipad = i(vsense)
let xp = v(xp)
let xn = v(xn)
wrdata ac.dat in outp outn xp xn pad ipad
.endc
.end
