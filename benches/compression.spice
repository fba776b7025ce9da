* Pribal input compression at 900 MHz

.include design/pribal.spice
.include benches/fixture.spice
xdut vdd 0 in ibias outp outn 0 pribal
vsupply supply 0 {vdd}

* Drive 900 MHz with an amplitude that the control block writes
vamplitude amplitude 0 pwl(0 0 1 0)
bsource emf 0 v = sin(2*pi*900e6*time) * v(amplitude)

* KLU solves the matrix a quarter faster than SPARSE 1.3 and gave the same level gains within
* 0.0003 dB (typ, extracted core, two levels of this deck); it is not used for .noise.
.options method=gear reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames

* Set the available powers in dBm, a dwell for each, and the record of two windows
* The common-mode loop crosses unity at 1.2 to 2.6 MHz, so 0.6 us settles each level (0.5 us
* left 0.062 dB between the windows at -12 dBm, slow_cold), and
* the last 300 ns give two windows of 150 ns to compare. The first level starts from the
* operating point with a small tone, so it only has to outlast the coupling networks: 0.4 us.
* The levels are dense where the gain falls (P1dB -12.4 to -17.4 dBm, extracted core with
* the gain step, all corners, sign-off run started 2026-12-23 19:08 UTC) and sparse elsewhere; -25 dBm
* brackets a P1dB below -18 dBm, and -21 dBm was left out to keep the sweep inside CI's time.
* The sweep runs on to -9 dBm, 3 dB past -12 dBm, so a corner that compresses above -12 dBm has a level
* past its P1dB: measure.tcl reads P1dB only between levels and fails a sweep that ends first.
set levels = ( -40 -25 -18 -15 -12 -9 )
let opening = 0.4u
let dwell = 0.6u
let edge = 1n
let record = 300n
let step = 40p

* Count the levels
let count = 0
foreach power $levels
  let count = count + 1
end

* Hold each available power for its dwell, after a 1 ns edge from the one before;
* level k ends at opening + k*dwell
let points = vector(2 + 4*count)
let points[0] = 0
let points[1] = 0
let k = 0
foreach power $levels
  let peak = sqrt(8*50*1e-3*10^($power/10))
  let points[2 + 4*k] = (k gt 0)*(opening + (k - 1)*dwell) + edge
  let points[3 + 4*k] = peak
  let points[4 + 4*k] = opening + k*dwell
  let points[5 + 4*k] = peak
  let k = k + 1
end
alter @vamplitude[pwl] = points

* Run every level at once
* 40 ps steps (28 a period) put P1dB within 0.05 dB of a run with 20 ps steps in
* 0.64 of its time (typ, extracted core), which keeps the sweep inside CI's time.
let stop = opening + (count - 1)*dwell
save v(outp) v(outn) v(emf) v(xdut.xcm)
tran $&step $&stop 0 $&step
linearize outp outn emf xdut.xcm
set run = $curplot
let outp = v(outp)
let outn = v(outn)
let emf = v(emf)
let xcm = v(xdut.xcm)
shell rm -f compression.idx

* Write the end of each level, two windows long
let k = 0
while k < count
  let last = floor((opening + k*dwell)/step + 0.5)
  let first = last - floor(record/step + 0.5)
  let cut_time = time[first, last]
  let cut_outp = outp[first, last]
  let cut_outn = outn[first, last]
  let cut_emf = emf[first, last]
  let cut_xcm = xcm[first, last]
  set index = "$&k"
  setplot new
  let time = {$run}.cut_time
  let outp = {$run}.cut_outp
  let outn = {$run}.cut_outn
  let emf = {$run}.cut_emf
  let xcm = {$run}.cut_xcm
  setscale time
  wrdata level{$index}.dat outp outn emf xcm
  echo level{$index}.dat >> compression.idx
  setplot $run
  let k = k + 1
end
.endc
.end
