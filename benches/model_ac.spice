* Pribal model fit: small signal in high and low gain, with the noise run in high gain
* The model bench runs this deck in its run folder, beside the corner's header.spice and
* cells.spice, and fits the model's core, DF shelf, follower and gain step to what it writes.

.include header.spice
.include cells.spice
.include design/pribal.spice
.include benches/fixture.spice
xdut vdd 0 in ibias outp outn gainlow pribal
vsupply supply 0 {vdd}
vgainlow gainlow 0 dc 0
vsource emf 0 dc 0 ac 1

* The ac bench's gmin: at the default 1e-12 the operating point of the circuit with RF3
* and RF4 at one hundredth went to NaN at slow_hot (2026-12-24)
.options gmin=1e-13

.control
set wr_singlescale
set wr_vecnames

* Refer the differential output noise to the source, in high gain
noise v(outp,outn) vsource dec 20 100meg 3g
setplot noise1
wrdata high/noise.dat inoise_spectrum

* Save only the nodes used, after the noise run, which needs all of them
save v(in) v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.g4) v(xdut.xcore.g2) i(vpad) v(vdd)

* Sweep high gain from below the coupling corners
op
let level = v(vdd)
set level = "$&level"
ac dec 20 100k 10g
let in = v(in)
let outp = v(outp)
let outn = v(outn)
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let g4 = v(xdut.g4)
let g2 = v(xdut.xcore.g2)
let pad = v(in)
let ipad = i(vpad)
wrdata high/ac.dat in outp outn xp xn pad ipad g4 g2

* Sweep low gain from the high-gain operating point, as the low-gain ac bench does
alter @vgainlow[dc] = $level
ac dec 20 100k 10g
let in = v(in)
let outp = v(outp)
let outn = v(outn)
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let g4 = v(xdut.g4)
let g2 = v(xdut.xcore.g2)
let pad = v(in)
let ipad = i(vpad)
wrdata low/ac.dat in outp outn xp xn pad ipad g4 g2
.endc
.end
