Two tones: differential gain 6 at 900 MHz and 2 at 450 MHz
va a 0 dc 0 sin(0 0.1 900e6)
vb b 0 dc 0 sin(0 0.05 450e6)
bin in 0 v = v(a) + v(b)

* outputs
boutp outp 0 v = 0.6 + 3*v(a) + v(b)
boutn outn 0 v = 0.6 - 3*v(a) - v(b)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 20n 0 5p
linearize outp outn in
wrdata tone.dat outp outn in
.endc
.end
