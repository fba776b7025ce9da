Two tones from 2 us: differential gain 6 at 900 MHz and 2 at 450 MHz, bias settled before
va a 0 dc 0 sin(0 0.1 900e6 2u)
vb b 0 dc 0 sin(0 0.05 450e6 2u)
bin in 0 v = v(a) + v(b)

* outputs
boutp outp 0 v = 0.6 + 3*v(a) + v(b)
boutn outn 0 v = 0.6 - 3*v(a) - v(b)

* bias, settled throughout
vvbp vbp 0 0.15
vxcm xcm 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 2u 0 10n
wrdata bias.dat vbp xcm
destroy all
tran 5p 2.02u 2u 5p
linearize outp outn in
wrdata tone.dat outp outn in
.endc
.end
