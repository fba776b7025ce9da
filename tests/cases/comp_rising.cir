Linear amplifier of gain 10 whose gain moves 0.07 dB between the two windows of each level
.param a1=10 shift={10**(0.07/20)}

* source and matched input
vemf emf 0 dc 0 sin(0 0.01 900e6)
rsrc emf in 50 noisy=0
rin in 0 50

* outputs and common mode
* A 9 ns record holds 8 whole periods from 0.111 ns, split in two windows at 4.556 ns.
boutp outp 0 v = 0.9 + 0.5*a1*v(in)*(time < 4.556n ? 1 : shift)
boutn outn 0 v = 0.9 - 0.5*a1*v(in)*(time < 4.556n ? 1 : shift)
bxcm xcm 0 v = 0.5 + 20*v(in)*v(in)

* Tight tolerances: Newton stops once a B source output is within reltol of
* its DC level, an error that would swamp the millivolt nonlinear terms.
.options reltol=1e-7 vntol=1e-12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* one record per available power, listed in compression.idx
set count = 0
foreach pin -40 -30 -25
  let vpeak = sqrt(8*50*1e-3*10^($pin/10))
  alter @vemf[sin] = [ 0 $&vpeak 900e6 ]
  tran 5p 9n 0 5p
  linearize outp outn emf xcm
  wrdata power$count outp outn emf xcm
  echo power$count >> compression.idx
  let count = $count + 1
  set count = "$&count"
  destroy all
end
.endc
.end
