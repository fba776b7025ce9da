* Pribal model fit: short compression run in high gain
* The model bench runs this deck in its run folder, beside the corner's header.spice and
* cells.spice, and fits the model's limiter to the levels it writes. It keeps its own short
* levels and dwells, which the model's 0.1 dB settling check allows; the compression bench,
* whose levels and 0.05 dB check judge the P1dB row, is left as it is.

.include header.spice
.include cells.spice
.include design/pribal.spice
.include benches/fixture.spice
xdut vdd 0 in ibias outp outn gainlow pribal
vsupply supply 0 {vdd}
vgainlow gainlow 0 dc 0

* Drive 900 MHz with an amplitude that the control block writes
vamplitude amplitude 0 pwl(0 0 1 0)
bsource emf 0 v = sin(2*pi*900e6*time) * v(amplitude)

* KLU, a quarter faster than SPARSE 1.3 in the compression bench with the same level gains
.options method=gear reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames

* The first level only has to outlast the coupling networks after the tone starts. The
* common-mode loop needs about 0.5 us to settle a later one, so after 0.3 us its two
* windows may still differ by up to the model's 0.1 dB check (0.03 dB at -10 dBm after
* 0.35 us, slow_cold). The step must stay at 25 ps, because gear read the -40 dBm gain
* 0.6 dB low with 50 ps and took no less time.
set levels = ( -40 -20 -15 -10 )
set dwells = ( 0.15u 0.3u 0.3u 0.3u )
let edge = 1n
let record = 100n
let step = 25p

* End each level at the sum of the dwells up to it
let count = 0
foreach power $levels
  let count = count + 1
end
let ends = vector(count)
let k = 0
let total = 0
foreach dwell $dwells
  let total = total + $dwell
  if k lt count
    let ends[k] = total
  end
  let k = k + 1
end
if k ne count
  echo "model_compression: $&count levels but $&k dwells"
  let stop_here = levels_and_dwells_differ
end

* Hold each available power for its dwell, after a 1 ns edge from the one before
let points = vector(2 + 4*count)
let points[0] = 0
let points[1] = 0
let k = 0
let begin = 0
foreach power $levels
  let peak = sqrt(8*50*1e-3*10^($power/10))
  let points[2 + 4*k] = begin + edge
  let points[3 + 4*k] = peak
  let points[4 + 4*k] = ends[k]
  let points[5 + 4*k] = peak
  let begin = ends[k]
  let k = k + 1
end
alter @vamplitude[pwl] = points

* Run every level at once
let stop = ends[count - 1]
save v(outp) v(outn) v(emf) v(xdut.xcm)
tran $&step $&stop 0 $&step
linearize outp outn emf xdut.xcm
set run = $curplot
let outp = v(outp)
let outn = v(outn)
let emf = v(emf)
let xcm = v(xdut.xcm)
shell rm -f compression/compression.idx

* Write the end of each level, one record long
let k = 0
while k < count
  let last = floor(ends[k]/step + 0.5)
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
  wrdata compression/level{$index}.dat outp outn emf xcm
  echo level{$index}.dat >> compression/compression.idx
  setplot $run
  let k = k + 1
end
.endc
.end
