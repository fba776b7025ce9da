6 dB T pad noisy at 290 K into a noiseless load, circuit at 85 C
.param tc=85
.param tk={tc+273.15}
.temp {tc}
.param rseries={50/3}
.param rshunt={200/3}

* source
vsrc emf 0 dc 0 ac 1
rsrc emf in 50 noisy=0

* pad arms
* Each arm is noiseless; its noise current is copied from a resistor
* scaled by tk/290, whose short-circuit noise is then 4k*290/R.
* An instance temp would not do: ngspice 45 runs such a resistor's noise
* 27 C hotter than the temp given.
rin in mid {rseries} noisy=0
fin in mid vcopyin 1
rcopyin copyin 0 {rseries*tk/290}
vcopyin copyin 0 0

rmid mid 0 {rshunt} noisy=0
fmid mid 0 vcopymid 1
rcopymid copymid 0 {rshunt*tk/290}
vcopymid copymid 0 0

rout mid out {rseries} noisy=0
fout mid out vcopyout 1
rcopyout copyout 0 {rseries*tk/290}
vcopyout copyout 0 0

* load
rload out 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsrc lin 11 4e8 1.4e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
