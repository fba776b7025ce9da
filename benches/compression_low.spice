* Pribal input compression at 900 MHz in low gain

.include design/pribal.spice
.include benches/fixture.spice
xdut vdd 0 in ibias outp outn vdd pribal
vsupply supply 0 {vdd}

* Drive 900 MHz with an amplitude that the control block writes
vamplitude amplitude 0 pwl(0 0 1 0)
bsource emf 0 v = sin(2*pi*900e6*time) * v(amplitude)

* The default reltol halves the time of the levels above -6 dBm and moved P1dB by 0.2 dB
* at typ and 0.1 dB at slow_cold against reltol=1e-4 with seven levels.
* At this reltol Newton's first operating point, started from zero, stopped at typ and at
* slow_hot on a false solution: VDD at 1.3 mV, 1.2 A through the 1 ohm supply resistor and a
* follower's isolation diode at -9.9 V with 4e28 A, which no device can carry; the huge
* currents widen reltol's tolerance until the iteration counts as converged. reltol=1e-4
* avoids it, but then the four corners ran past 36 minutes each, near the bench's 45-minute
* limit. The nodeset starts Newton with VDD at the supply, as power-up does; ngspice
* releases it for the final iterations, so it picks the start and not the solution, and it
* gave the true operating point at typ and slow_hot (op only, 2026-12-24). noopiter, as in
* the ac bench, skips the plain Newton solve that stopped on the false point.
* KLU as in the high-gain sweep.
.options method=gear reltol=1e-3 klu noopiter
.nodeset v(vdd)={vdd}

.control
set wr_singlescale
set wr_vecnames

* Set the available powers in dBm, a dwell for each, and the record of two windows
* The sweep runs to 0 dBm. Levels below -10 dBm are linear within 0.2 dB (typ), so
* they are sparse, and -25 dBm stays for the common-mode shift. The first level starts
* from the operating point with a small tone, so 0.4 us is enough for it.
* The common-mode loop is about ten times slower in low gain than in high gain, so the levels
* near compression hold longer, until the gain moves under the 0.05 dB settling check
* between the last two 150 ns windows. With 2.4 us at each level (extracted core, typ,
* slow_hot, slow_cold and fast_cold, 2026-12-24), that move stays under 0.05 dB from
* 1.07 to 1.47 us at -6 dBm and from 0.97 to 1.12 us at -3 and 0 dBm, slow_cold and typ
* the slowest, and falls by half about every 0.5 us; 1.8 and 1.4 us leave it near 0.03 dB.
* -25 dBm moves 0.003 dB at 0.6 us.
set levels = ( -40 -25 -6 -3 0 )
set dwells = ( 0.4u 0.6u 1.8u 1.4u 1.4u )
let edge = 1n
let record = 300n
let step = 40p

* Count the levels, and end each at the sum of the dwells up to it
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
  echo "compression_low: $&count levels but $&k dwells"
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
* 40 ps steps as in the high-gain sweep
let stop = ends[count - 1]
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
  wrdata level{$index}.dat outp outn emf xcm
  echo level{$index}.dat >> compression.idx
  setplot $run
  let k = k + 1
end
.endc
.end
