* Pribal common-mode loop stability

.include benches/fixture.spice

* pribal wired by hand with two breaks, each a short when it does not inject
xcore vdd 0 in xp xn xcm vgcg vbcs vbp isink g4 c4 pribal_core
xbias vdd 0 ibias xcm vgcg vbcs vbpa isink vbf vbp sw pribal_bias
xfollower vdd 0 xp xn outp outn vbf pribal_follower
xgain vdd 0 gainlow vbp xp xn sw pribal_gain_step

* common-mode break between the amplifier output VBPA and the load gate bias VBP
vinject joint vbpa dc 0 ac 1
vsense joint vbp dc 0
iinject 0 joint dc 0 ac 0

* DF break in series with CF4, between its plate C4 and the M4 gate G4
vdfinject dfjoint c4 dc 0 ac 0
vdfsense dfjoint g4 dc 0
idfinject 0 dfjoint dc 0 ac 0

vsupply supply 0 {vdd}
vgain gainlow 0 0
vsource emf 0 dc 0

* Find the operating point as the ac bench does. Without these options the fast_cold run of
* a trial sizing solved to VDD at 1.95 V and VGCG at 4e13 V, a false Newton convergence
* (2026-12-25).
.options gmin=1e-13
.options noopiter
.nodeset v(vdd)={vdd} v(outp)=0.55 v(outn)=0.55

.control
set wr_singlescale
set wr_vecnames

* Inject a voltage into the common-mode loop
ac dec 40 1k 10g
let va = v(vbpa)
let vb = v(vbp)
wrdata loop_v.dat va vb

* Inject a current into the common-mode loop
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 1k 10g
let ia = i(vinject)
let ib = i(vsense)
wrdata loop_i.dat ia ib

* Inject a voltage into the DF loop
alter iinject acmag = 0
alter vdfinject acmag = 1
ac dec 40 1k 10g
let va = v(c4)
let vb = v(g4)
wrdata df_v.dat va vb

* Inject a current into the DF loop
alter vdfinject acmag = 0
alter idfinject acmag = 1
ac dec 40 1k 10g
let ia = i(vdfinject)
let ib = i(vdfsense)
wrdata df_i.dat ia ib
.endc
.end
