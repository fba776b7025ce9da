* Pribal tone after supply ramp

.include design/pribal.spice
.include benches/fixture.spice
xdut vdd 0 in ibias outp outn pribal

* supply ramp, then -40 dBm at 900 MHz from 4 us
vsupply supply 0 pwl(0 0 1u {vdd})
vsource emf 0 dc 0 sin(0 6.3246m 900meg 4u)

* Forces 25 ps steps once the tone is on, because ngspice has no step limit per window
vstep stepmark 0 pwl(0 0 25p 1 50p 0 r=0 td=3.99u)
rstep stepmark 0 1k

* The cross-coupled loads relax for about a microsecond after the ramp (see the start-up note);
* a tenth of a femtofarad on every node and 0.2 ns steps carry ngspice through their edges
.options method=gear reltol=1e-4 cshunt=1e-16

.control
set wr_singlescale
set wr_vecnames

tran 5p 4.06u 4.02u 0.2n uic
linearize
let outp = v(outp)
let outn = v(outn)
let in = v(in)
wrdata tone.dat outp outn in
.endc
.end
