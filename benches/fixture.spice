* Pribal bench fixture

* supply and reference
* The 100 pF decap stands for the board supply; without it the ramp stalls on timestep
rsupply supply vdd 1
cdecap vdd 0 100p
ibias vdd ibias 50u

* antenna source behind a DC block
rsource emf srcr 50 noisy=0
cblock srcr pad 100p
vpad pad in 0
xesdp vdd pad 0 diodevdd_2kv
xesdn vdd pad 0 diodevss_2kv

* mixer RF ports
rmixp outp mixp 100 noisy=0
cmixp mixp 0 0.25p
cportp outp 0 50f
rmixn outn mixn 100 noisy=0
cmixn mixn 0 0.25p
cportn outn 0 50f
