Supply ramp with known outputs, core nodes, bias and supply current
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

* core outputs: a 0.5 V spike before VDD reaches 90 percent at 0.9 us, then XP rises
* at 1 V/us and XN at 0.5 V/us from 1.5 to 1.8 us, 25 mV of XP - XN in 50 ns
vxp xp 0 pwl(0 0 0.5u 0.65 0.55u 1.15 0.6u 0.65 1.5u 0.65 1.8u 0.95 3u 0.95)
vxn xn 0 pwl(0 0 0.6u 0.85 1.5u 0.85 1.8u 1.0 3u 1.0)

* VBP enters 5 mV of its final 0.15 V at 1.8 us; XCM steps 20 mV just before,
* then rises at 0.1 V/us from 2 to 2.3 us, 5 mV in 50 ns
vvbp vbp 0 pwl(0 0 1u 0.2 1.6u 0.16 2u 0.15 3u 0.15)
vxcm xcm 0 pwl(0 0 1u 0.9 1.2u 1.1 1.4u 0.9 1.65u 0.9 1.7u 0.92 2u 0.92 2.3u 0.95 3u 0.95)
vvgcg vgcg 0 0.78
vin in 0 0.3

* load thresholds
vvt3 vt3 0 0.43
vvt4 vt4 0 0.45

* load currents in A, which end with M3 carrying 0.5 of 2 mA (share 0.25) and M4 1.2 of
* 3 mA (share 0.4); M3's current falls and R4's rises in the last microsecond, so only
* the end values give these
vim3 im3 0 pwl(0 0 2u 0.8m 3u 0.5m)
vir3 ir3 0 pwl(0 0 3u 1.5m)
vim4 im4 0 pwl(0 0 3u 1.2m)
vir4 ir4 0 pwl(0 0 2u 1.0m 3u 1.8m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 3u 0 10n
let vdd = v(vdd)
let ichip = -i(vsupply)
wrdata startup.dat outp outn xp xn xcm vbp vgcg in vdd ichip vt3 vt4 im3 ir3 im4 ir4
.endc
.end
