* Pribal tone after supply ramp

.include design/pribal.spice
.include benches/fixture.spice
xdut vdd 0 in ibias outp outn 0 pribal

* Ramp the supply, then send -40 dBm at 900 MHz from the onset
* At typ VBP and XCM stay within 1 mV over the microsecond before an onset at 6 us.
.param onset=6u
.csparam onset={onset}
vsupply supply 0 pwl(0 0 1u {vdd})
vsource emf 0 dc 0 sin(0 6.3246m 900meg {onset})

* Force 25 ps steps from 10 ns before the onset, because ngspice has no step limit per window
vstep stepmark 0 pwl(0 0 25p 1 50p 0 r=0 td={onset - 10n})
rstep stepmark 0 1k

* KLU, a quarter faster than SPARSE 1.3 in the compression sweep with the same results there
.options method=gear reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(in) v(xdut.vbp) v(xdut.xcm)

* Run from the ramp, keeping everything from the end of the ramp at 1 us to 60 ns after
* the onset, so that the bias record shows how long VBP and XCM have held before the tone
* The 5 ps step sets the grid of linearize. The 0.2 ns limit replaces the 5 ps one that
* ngspice would take from it, and carries ngspice through the relaxation edges near 1 us.
* With a 1 ns limit the gain read 0.15 dB higher than with 10 ps forced steps (typ).
let start = 1u
let stop = onset + 60n
tran 5p $&stop $&start 0.2n uic
set run = $curplot

* Write the bias from the end of the ramp up to the onset
let before = floor(mean(time le onset)*length(time) + 0.5) - 1
let cut_time = time[0, before]
let cut_vbp = v(xdut.vbp)[0, before]
let cut_xcm = v(xdut.xcm)[0, before]
setplot new
let time = {$run}.cut_time
let vbp = {$run}.cut_vbp
let xcm = {$run}.cut_xcm
setscale time
wrdata bias.dat vbp xcm
setplot $run

* Write the tone from 20 ns after the onset
linearize outp outn in
let first = floor((onset + 20n - start)/5p + 0.5)
let last = length(time) - 1
let cut_time = time[first, last]
let cut_outp = outp[first, last]
let cut_outn = outn[first, last]
let cut_in = in[first, last]
set tone = $curplot
setplot new
let time = {$tone}.cut_time
let outp = {$tone}.cut_outp
let outn = {$tone}.cut_outn
let in = {$tone}.cut_in
setscale time
wrdata tone.dat outp outn in
.endc
.end
