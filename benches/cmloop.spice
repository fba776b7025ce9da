* Pribal common-mode loop stability

.include benches/fixture.spice

* pribal wired by hand, opened between the amplifier output (VBPA) and the load gate bias (VBP)
xcore vdd 0 in xp xn xcm vgcg vbcs vbp isink g4 g4 pribal_core
xbias vdd 0 ibias xcm vgcg vbcs vbpa isink vbf pribal_bias
xfollower vdd 0 xp xn outp outn vbf pribal_follower
vinject joint vbpa dc 0 ac 1
vsense joint vbp dc 0
iinject 0 joint dc 0 ac 0

vsupply supply 0 {vdd}
vsource emf 0 dc 0

.control
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 40 1k 10g
let va = v(vbpa)
let vb = v(vbp)
wrdata loop_v.dat va vb

* current injection
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 1k 10g
let ia = i(vinject)
let ib = i(vsense)
wrdata loop_i.dat ia ib
.endc
.end
