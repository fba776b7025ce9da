Bias recorded from the end of a 1 us ramp to a 6 us onset, VBP settling late, gain 4 at 900 MHz
vin in 0 dc 0 sin(0 0.1 900e6 6u)

* outputs
boutp outp 0 v = 0.6 + 2*v(in)
boutn outn 0 v = 0.6 - 2*v(in)

* bias: VBP falls from 0.40 V at 1 us to 0.15 V at 5.4 us, so it enters 5 mV of its
* final value at 1 + 4.4*0.245/0.25 = 5.312 us and holds 0.688 us before the onset;
* XCM rises from 0.8 V at 1 us to 0.9 V at 1.5 us, entering at 1.475 us, 4.525 us before
vvbp vbp 0 pwl(0 0 1u 0.4 5.4u 0.15 6u 0.15)
vxcm xcm 0 pwl(0 0 1u 0.8 1.5u 0.9 6u 0.9)

.options reltol=1e-7 vntol=1e-12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 6u 1u 10n
wrdata bias.dat vbp xcm
destroy all
tran 5p 6.0081u 6u 5p
linearize outp outn in
wrdata tone.dat outp outn in
.endc
.end
