Differential gain 6 at 900 MHz, OUTP at gain 1 for the first 0.3 ns
vin in 0 dc 0 sin(0 0.1 900e6)

* outputs, with offset and second harmonic on OUTP
* OUTP runs at gain 1 for the first 0.3 ns, which the last whole periods leave out.
boutp outp 0 v = 0.6 + (time < 0.3n ? 1 : 3)*v(in) + 0.5*v(in)*v(in)
boutn outn 0 v = 0.6 - 3*v(in)

* Tight tolerances: Newton stops once a B source output is within reltol of
* its DC level, an error that would swamp the millivolt nonlinear terms.
.options reltol=1e-7 vntol=1e-12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 8.1n 0 5p
linearize outp outn in
wrdata tone.dat outp outn in
.endc
.end
