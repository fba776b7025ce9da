* Pribal small-signal response in both gain states

.include design/pribal.spice
.include benches/fixture.spice
xdut vdd 0 in ibias outp outn gainlow pribal
vsupply supply 0 {vdd}
vsource emf 0 dc 0 ac 1

vgainlow gainlow 0 dc 0

* gmin as in the ac bench; with the default the high-gain operating point fell back to a
* transient one at slow_hot and took minutes (2026-12-24)
.options gmin=1e-13
* Straight to gmin stepping, as in the ac bench, whose note gives the reason
.options noopiter

.control
set wr_singlescale
set wr_vecnames
save v(in) v(outp) v(outn) v(xdut.xp) v(xdut.xn) i(vpad) v(vdd)

* Sweep high gain
op
let level = v(vdd)
set level = "$&level"
ac dec 40 10meg 10g
let in = v(in)
let outp = v(outp)
let outn = v(outn)
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let pad = v(in)
let ipad = i(vpad)
wrdata ac_high.dat in outp outn xp xn pad ipad

* Sweep low gain, from the high-gain operating point
* A fresh operating point after reset failed on one of 30 mismatch samples at typ.
alter @vgainlow[dc] = $level
ac dec 40 10meg 10g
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
