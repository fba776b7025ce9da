* Pribal cross-coupled load loop gain

.include benches/fixture.spice

* pribal wired by hand, opened in series with CF4 between its plate C4 and the M4 gate G4
* The common-mode loop reaches M4 through VBP and RF4 on the G4 side, so only the DF path opens.
xcore vdd 0 in xp xn xcm vgcg vbcs vbp isink g4 c4 pribal_core
xbias vdd 0 ibias xcm vgcg vbcs vbp isink vbf vbp sw pribal_bias
xfollower vdd 0 xp xn outp outn vbf pribal_follower
xgain vdd 0 gainlow vbp xp xn sw pribal_gain_step
vinject joint c4 dc 0 ac 1
vsense joint g4 dc 0
iinject 0 joint dc 0 ac 0

vsupply supply 0 {vdd}
vgain gainlow 0 0
vsource emf 0 dc 0

* gmin as in the ac bench, whose note gives the reason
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

* Inject a voltage
ac dec 40 1k 10g
let va = v(c4)
let vb = v(g4)
wrdata loop_v.dat va vb

* Inject a current
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 1k 10g
let ia = i(vinject)
let ib = i(vsense)
wrdata loop_i.dat ia ib
.endc
.end
