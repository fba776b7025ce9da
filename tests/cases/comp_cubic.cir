Cubic amplifier y = a1 x - a3 x^3 behind a matched 50 ohm input
.param a1=10 a3=400

* source and matched input
vemf emf 0 dc 0 sin(0 0.01 900e6)
rsrc emf in 50 noisy=0
rin in 0 50

* outputs and common mode
* Powers are written as products: ^ and pow() in a B source drop the sign
* of a negative base.
boutp outp 0 v = 0.9 + 0.5*(a1*v(in) - a3*v(in)*v(in)*v(in))
boutn outn 0 v = 0.9 - 0.5*(a1*v(in) - a3*v(in)*v(in)*v(in))
bxcm xcm 0 v = 0.5 + 20*v(in)*v(in)

* Tight tolerances: Newton stops once a B source output is within reltol of
* its DC level, an error that would swamp the millivolt nonlinear terms.
.options reltol=1e-7 vntol=1e-12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* one record per available power, listed in compression.idx, and its label for the tests
set count = 0
foreach pin -40 -35 -30 -27 -25 -23 -21 -19 -17 -16.5 -16 -15.5 -15 -14.5 -14 -13.5 -13 -12 -11 -10
  let vpeak = sqrt(8*50*1e-3*10^($pin/10))
  alter @vemf[sin] = [ 0 $&vpeak 900e6 ]
  tran 5p 9n 0 5p
  linearize outp outn emf xcm
  wrdata power$count outp outn emf xcm
  echo power$count >> compression.idx
  echo power$count $pin >> labels.txt
  let count = $count + 1
  set count = "$&count"
  destroy all
end
.endc
.end
