Gate networks from ideal outputs, XN to G3 through 3.1p into 1k and XP to G4 through 0.52p into 1k, corners between grid points
* outputs in antiphase, off the real axis
vxn xn 0 dc 0.9 ac 0.5 -30
vxp xp 0 dc 0.9 ac 0.5 150

* gate bias
vbias bias 0 dc 0.6

* XN to G3, corner near 51 MHz
c3 xn g3 3.1p
r3 g3 bias 1k

* XP to G4, corner near 306 MHz
c4 xp g4 0.52p
r4 g4 bias 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 100g
let xp = v(xp)
let xn = v(xn)
let g3 = v(g3)
let g4 = v(g4)
wrdata coupling.dat xp xn g3 g4
.endc
.end
