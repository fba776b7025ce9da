* Pribal small-signal response

.include design/pribal.spice
.include benches/fixture.spice
xdut vdd 0 in ibias outp outn 0 pribal
vsupply supply 0 {vdd}
vsource emf 0 dc 0 ac 1

* With the default gmin the operating point of one mismatch sample (fast_cold, seed 12)
* went to NaN through gmin and source stepping. A smaller gmin solves it, and the other
* 123 runs of the four corners gave the same figures within 1e-5 (2026-12-23).
.options gmin=1e-14

.control
set wr_singlescale
set wr_vecnames
save v(in) v(outp) v(outn) v(xdut.xp) v(xdut.xn) i(vpad)

* Sweep 10 MHz to 10 GHz
ac dec 40 10meg 10g

* Export the pad, which is IN, and the core outputs
let in = v(in)
let outp = v(outp)
let outn = v(outn)
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let pad = v(in)
let ipad = i(vpad)
wrdata ac.dat in outp outn xp xn pad ipad
.endc
.end
