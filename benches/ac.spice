* Pribal small-signal response

.include design/pribal.spice
.include benches/fixture.spice
xdut vdd 0 in ibias outp outn 0 pribal
vsupply supply 0 {vdd}
vsource emf 0 dc 0 ac 1

* The operating point is hard to find. With the gain step's sequencer the typical run failed
* at gmin=1e-14 and one loopgain sample (fast_cold, seed 30) at the default gmin, while both
* solved at gmin=1e-13 (2026-12-24).
.options gmin=1e-13
* The search starts with VDD at the supply, as power-up does, and the outputs near their
* 0.55 V; the low-gain compression deck gives the reason. noopiter skips the first plain
* Newton solve and goes straight to gmin stepping: on the circuit with the smaller coupling
* capacitors, 4 of the 364 ac, ac_low and loop-gain mismatch runs at the four corners gave no
* operating point without it and none with it, and the other runs' figures moved by 0.006 or
* less (2026-12-24).
.options noopiter
.nodeset v(vdd)={vdd} v(outp)=0.55 v(outn)=0.55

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
