50 ohm termination noisy at 290 K, circuit at 25 C
.param tc=25
.param tk={tc+273.15}
.temp {tc}

* source
vsrc emf 0 dc 0 ac 1
rsrc emf out 50 noisy=0

* termination
* The resistor itself is noiseless; its noise current is copied from a
* resistor scaled by tk/290, whose short-circuit noise is then 4k*290/R.
* An instance temp would not do: ngspice 45 runs such a resistor's noise
* 27 C hotter than the temp given.
rterm out 0 50 noisy=0
fterm out 0 vcopy 1
rcopy copy 0 {50*tk/290}
vcopy copy 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vsrc lin 11 4e8 1.4e9
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
