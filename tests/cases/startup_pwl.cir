Supply ramp with a known output ripple and supply current
* supply and loads
vsupply vdd 0 pwl(0 0 1u 1.2)
rbias vdd 0 1k
* Load current in mA follows a PWL voltage: unlike a PWL current source,
* its corners become time points, so the recorded current is exact.
* The ramp runs 3 to 6 mA from 1.5 to 3 us with a 20 mA, 10 ns spike at 2.5 us.
vshape shape 0 pwl(0 0 1.5u 3 2.495u 4.99 2.5u 25 2.505u 5.01 3u 6)
bload vdd 0 i = 1e-3*v(shape)

* outputs: a 100 mV kick at 1 us, a 10 mV tail that dies at 2.1 us, then 1 mV ripple
voutp outp 0 pwl(0 0.6 1u 0.7 1.2u 0.6 1.9u 0.61 2.1u 0.6 2.4u 0.601 2.6u 0.599 2.8u 0.601 3u 0.6)
voutn outn 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 3u 0 10n
let supply = v(vdd)
let isupply = -i(vsupply)
wrdata startup.dat outp outn supply isupply
.endc
.end
