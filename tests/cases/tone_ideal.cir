Differential gain 6 at 900 MHz from 2 us, OUTP at gain 1 for the first 0.3 ns, bias settled before
vin in 0 dc 0 sin(0 0.1 900e6 2u)

* outputs, with offset and second harmonic on OUTP
* OUTP runs at gain 1 for the first 0.3 ns, which the last whole periods leave out.
boutp outp 0 v = 0.6 + (time < 2.0003u ? 1 : 3)*v(in) + 0.5*v(in)*v(in)
boutn outn 0 v = 0.6 - 3*v(in)

* bias, within 5 mV of its final value from 0.72 us (VBP) and 0.45 us (XCM)
vvbp vbp 0 pwl(0 0.2 0.8u 0.15 2u 0.15)
vxcm xcm 0 pwl(0 0.8 0.5u 0.9 2u 0.9)

* Tight tolerances: Newton stops once a B source output is within reltol of
* its DC level, an error that would swamp the millivolt nonlinear terms.
.options reltol=1e-7 vntol=1e-12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 2u 0 10n
wrdata bias.dat vbp xcm
destroy all
tran 5p 2.0081u 2u 5p
linearize outp outn in
wrdata tone.dat outp outn in
.endc
.end
