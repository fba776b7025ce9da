* Pribal bench fixture

* supply and reference
* The 100 pF decap stands for the board supply; without it the ramp stalls on timestep
rsupply supply vdd 1
cdecap vdd 0 100p
ibias vdd ibias 50u

* antenna source behind a DC block, sensed ahead of the pad and its ESD pair
rsource emf srcr 50 noisy=0
cblock srcr feed 100p
vpad feed in 0
xesdp vdd in 0 diodevdd_2kv
xesdn vdd in 0 diodevss_2kv

* mixer RF ports
rmixp outp mixp 100 noisy=0
cmixp mixp 0 0.25p
cportp outp 0 50f
rmixn outn mixn 100 noisy=0
cmixn mixn 0 0.25p
cportn outn 0 50f
