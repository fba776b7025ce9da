* Pribal input compression at 900 MHz

.include design/pribal.spice
.include benches/fixture.spice
xdut vdd 0 in ibias outp outn pribal

* supply ramp, then a 900 MHz tone stepped in available power every 0.5 us from 4 us
vsupply supply 0 pwl(0 0 1u {vdd})
bsource emf 0 v = sin(2*pi*900e6*time) * pwl(time,
+ 0,0, 4.000u,0, 4.001u,0.00632456, 4.500u,0.00632456, 4.501u,0.02, 
+ 5.000u,0.02, 5.001u,0.0316979, 5.500u,0.0316979, 5.501u,0.0399053, 
+ 6.000u,0.0399053, 6.001u,0.0502378, 6.500u,0.0502378, 6.501u,0.0632456, 
+ 7.000u,0.0632456, 7.001u,0.0796215, 7.500u,0.0796215, 7.501u,0.100238, 
+ 8.000u,0.100238, 8.001u,0.141589, 8.500u,0.141589, 8.501u,0.2, 
+ 9.000u,0.2)

* Forces 25 ps steps while the tone is on, because ngspice has no step limit per window
vstep stepmark 0 pwl(0 0 25p 1 50p 0 r=0 td=3.99u)
rstep stepmark 0 1k

* The common-mode shift is a millivolt figure, so the tolerance is tightened.
* The cross-coupled loads relax for about a microsecond after the ramp (see the start-up note);
* a tenth of a femtofarad on every node and 0.2 ns steps carry ngspice through their edges
.options method=gear reltol=1e-5 cshunt=1e-16

.control
set wr_singlescale
set wr_vecnames
tran 10p 9u 4u 0.2n uic
linearize
let xcm = v(xdut.xcm)
let outp = v(outp)
let outn = v(outn)
let emf = v(emf)
let first = time[0]
let step = time[1] - time[0]
shell rm -f compression.idx

* level -40 dBm
let lo = floor((4.48e-6 - first[0]) / step[0] + 0.5)
let hi = floor((4.5e-6 - first[0]) / step[0] + 0.5)
let cut_time = time[lo[0],hi[0]]
let cut_outp = outp[lo[0],hi[0]]
let cut_outn = outn[lo[0],hi[0]]
let cut_emf = emf[lo[0],hi[0]]
let cut_xcm = xcm[lo[0],hi[0]]
setplot new
let time = tran2.cut_time
let outp = tran2.cut_outp
let outn = tran2.cut_outn
let emf = tran2.cut_emf
let xcm = tran2.cut_xcm
setscale time
wrdata level0.dat outp outn emf xcm
setplot tran2
shell echo "-40 level0.dat" >> compression.idx

* level -30 dBm
let lo = floor((4.98e-6 - first[0]) / step[0] + 0.5)
let hi = floor((5e-6 - first[0]) / step[0] + 0.5)
let cut_time = time[lo[0],hi[0]]
let cut_outp = outp[lo[0],hi[0]]
let cut_outn = outn[lo[0],hi[0]]
let cut_emf = emf[lo[0],hi[0]]
let cut_xcm = xcm[lo[0],hi[0]]
setplot new
let time = tran2.cut_time
let outp = tran2.cut_outp
let outn = tran2.cut_outn
let emf = tran2.cut_emf
let xcm = tran2.cut_xcm
setscale time
wrdata level1.dat outp outn emf xcm
setplot tran2
shell echo "-30 level1.dat" >> compression.idx

* level -26 dBm
let lo = floor((5.48e-6 - first[0]) / step[0] + 0.5)
let hi = floor((5.5e-6 - first[0]) / step[0] + 0.5)
let cut_time = time[lo[0],hi[0]]
let cut_outp = outp[lo[0],hi[0]]
let cut_outn = outn[lo[0],hi[0]]
let cut_emf = emf[lo[0],hi[0]]
let cut_xcm = xcm[lo[0],hi[0]]
setplot new
let time = tran2.cut_time
let outp = tran2.cut_outp
let outn = tran2.cut_outn
let emf = tran2.cut_emf
let xcm = tran2.cut_xcm
setscale time
wrdata level2.dat outp outn emf xcm
setplot tran2
shell echo "-26 level2.dat" >> compression.idx

* level -24 dBm
let lo = floor((5.98e-6 - first[0]) / step[0] + 0.5)
let hi = floor((6e-6 - first[0]) / step[0] + 0.5)
let cut_time = time[lo[0],hi[0]]
let cut_outp = outp[lo[0],hi[0]]
let cut_outn = outn[lo[0],hi[0]]
let cut_emf = emf[lo[0],hi[0]]
let cut_xcm = xcm[lo[0],hi[0]]
setplot new
let time = tran2.cut_time
let outp = tran2.cut_outp
let outn = tran2.cut_outn
let emf = tran2.cut_emf
let xcm = tran2.cut_xcm
setscale time
wrdata level3.dat outp outn emf xcm
setplot tran2
shell echo "-24 level3.dat" >> compression.idx

* level -22 dBm
let lo = floor((6.48e-6 - first[0]) / step[0] + 0.5)
let hi = floor((6.5e-6 - first[0]) / step[0] + 0.5)
let cut_time = time[lo[0],hi[0]]
let cut_outp = outp[lo[0],hi[0]]
let cut_outn = outn[lo[0],hi[0]]
let cut_emf = emf[lo[0],hi[0]]
let cut_xcm = xcm[lo[0],hi[0]]
setplot new
let time = tran2.cut_time
let outp = tran2.cut_outp
let outn = tran2.cut_outn
let emf = tran2.cut_emf
let xcm = tran2.cut_xcm
setscale time
wrdata level4.dat outp outn emf xcm
setplot tran2
shell echo "-22 level4.dat" >> compression.idx

* level -20 dBm
let lo = floor((6.98e-6 - first[0]) / step[0] + 0.5)
let hi = floor((7e-6 - first[0]) / step[0] + 0.5)
let cut_time = time[lo[0],hi[0]]
let cut_outp = outp[lo[0],hi[0]]
let cut_outn = outn[lo[0],hi[0]]
let cut_emf = emf[lo[0],hi[0]]
let cut_xcm = xcm[lo[0],hi[0]]
setplot new
let time = tran2.cut_time
let outp = tran2.cut_outp
let outn = tran2.cut_outn
let emf = tran2.cut_emf
let xcm = tran2.cut_xcm
setscale time
wrdata level5.dat outp outn emf xcm
setplot tran2
shell echo "-20 level5.dat" >> compression.idx

* level -18 dBm
let lo = floor((7.48e-6 - first[0]) / step[0] + 0.5)
let hi = floor((7.5e-6 - first[0]) / step[0] + 0.5)
let cut_time = time[lo[0],hi[0]]
let cut_outp = outp[lo[0],hi[0]]
let cut_outn = outn[lo[0],hi[0]]
let cut_emf = emf[lo[0],hi[0]]
let cut_xcm = xcm[lo[0],hi[0]]
setplot new
let time = tran2.cut_time
let outp = tran2.cut_outp
let outn = tran2.cut_outn
let emf = tran2.cut_emf
let xcm = tran2.cut_xcm
setscale time
wrdata level6.dat outp outn emf xcm
setplot tran2
shell echo "-18 level6.dat" >> compression.idx

* level -16 dBm
let lo = floor((7.98e-6 - first[0]) / step[0] + 0.5)
let hi = floor((8e-6 - first[0]) / step[0] + 0.5)
let cut_time = time[lo[0],hi[0]]
let cut_outp = outp[lo[0],hi[0]]
let cut_outn = outn[lo[0],hi[0]]
let cut_emf = emf[lo[0],hi[0]]
let cut_xcm = xcm[lo[0],hi[0]]
setplot new
let time = tran2.cut_time
let outp = tran2.cut_outp
let outn = tran2.cut_outn
let emf = tran2.cut_emf
let xcm = tran2.cut_xcm
setscale time
wrdata level7.dat outp outn emf xcm
setplot tran2
shell echo "-16 level7.dat" >> compression.idx

* level -13 dBm
let lo = floor((8.48e-6 - first[0]) / step[0] + 0.5)
let hi = floor((8.5e-6 - first[0]) / step[0] + 0.5)
let cut_time = time[lo[0],hi[0]]
let cut_outp = outp[lo[0],hi[0]]
let cut_outn = outn[lo[0],hi[0]]
let cut_emf = emf[lo[0],hi[0]]
let cut_xcm = xcm[lo[0],hi[0]]
setplot new
let time = tran2.cut_time
let outp = tran2.cut_outp
let outn = tran2.cut_outn
let emf = tran2.cut_emf
let xcm = tran2.cut_xcm
setscale time
wrdata level8.dat outp outn emf xcm
setplot tran2
shell echo "-13 level8.dat" >> compression.idx

* level -10 dBm
let lo = floor((8.98e-6 - first[0]) / step[0] + 0.5)
let hi = floor((9e-6 - first[0]) / step[0] + 0.5)
let cut_time = time[lo[0],hi[0]]
let cut_outp = outp[lo[0],hi[0]]
let cut_outn = outn[lo[0],hi[0]]
let cut_emf = emf[lo[0],hi[0]]
let cut_xcm = xcm[lo[0],hi[0]]
setplot new
let time = tran2.cut_time
let outp = tran2.cut_outp
let outn = tran2.cut_outn
let emf = tran2.cut_emf
let xcm = tran2.cut_xcm
setscale time
wrdata level9.dat outp outn emf xcm
setplot tran2
shell echo "-10 level9.dat" >> compression.idx
.endc
.end
