* Pribal input compression at 900 MHz

.include design/pribal.spice
.include benches/fixture.spice
xdut vdd 0 in ibias outp outn pribal

* from the operating point, a 900 MHz tone stepped up in available power every 0.3 us
vsupply supply 0 {vdd}
bsource emf 0 v = sin(2*pi*900e6*time) * pwl(time,
+ 0,0, 0.001u,0.00632456, 0.3u,0.00632456, 0.301u,0.02, 0.6u,0.02,
+ 0.601u,0.0282508, 0.9u,0.0282508, 0.901u,0.0355656, 1.2u,0.0355656,
+ 1.201u,0.0447745, 1.5u,0.0447745, 1.501u,0.0632456, 1.8u,0.0632456,
+ 1.801u,0.100238, 2.1u,0.100238, 2.101u,0.158866, 2.4u,0.158866)

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* 20 ps steps put the fundamental within 0.02 dB of a run with 8 ps steps
tran 10p 2.4u 0 20p
linearize
let xcm = v(xdut.xcm)
let outp = v(outp)
let outn = v(outn)
let emf = v(emf)
shell rm -f compression.idx

* last 15 ns at -40 dBm
let cut_time = time[28500,30000]
let cut_outp = outp[28500,30000]
let cut_outn = outn[28500,30000]
let cut_emf = emf[28500,30000]
let cut_xcm = xcm[28500,30000]
setplot new
let time = tran2.cut_time
let outp = tran2.cut_outp
let outn = tran2.cut_outn
let emf = tran2.cut_emf
let xcm = tran2.cut_xcm
setscale time
wrdata level0.dat outp outn emf xcm
setplot tran2
echo -40 level0.dat >> compression.idx

* last 15 ns at -30 dBm
let cut_time = time[58500,60000]
let cut_outp = outp[58500,60000]
let cut_outn = outn[58500,60000]
let cut_emf = emf[58500,60000]
let cut_xcm = xcm[58500,60000]
setplot new
let time = tran2.cut_time
let outp = tran2.cut_outp
let outn = tran2.cut_outn
let emf = tran2.cut_emf
let xcm = tran2.cut_xcm
setscale time
wrdata level1.dat outp outn emf xcm
setplot tran2
echo -30 level1.dat >> compression.idx

* last 15 ns at -27 dBm
let cut_time = time[88500,90000]
let cut_outp = outp[88500,90000]
let cut_outn = outn[88500,90000]
let cut_emf = emf[88500,90000]
let cut_xcm = xcm[88500,90000]
setplot new
let time = tran2.cut_time
let outp = tran2.cut_outp
let outn = tran2.cut_outn
let emf = tran2.cut_emf
let xcm = tran2.cut_xcm
setscale time
wrdata level2.dat outp outn emf xcm
setplot tran2
echo -27 level2.dat >> compression.idx

* last 15 ns at -25 dBm
let cut_time = time[118500,120000]
let cut_outp = outp[118500,120000]
let cut_outn = outn[118500,120000]
let cut_emf = emf[118500,120000]
let cut_xcm = xcm[118500,120000]
setplot new
let time = tran2.cut_time
let outp = tran2.cut_outp
let outn = tran2.cut_outn
let emf = tran2.cut_emf
let xcm = tran2.cut_xcm
setscale time
wrdata level3.dat outp outn emf xcm
setplot tran2
echo -25 level3.dat >> compression.idx

* last 15 ns at -23 dBm
let cut_time = time[148500,150000]
let cut_outp = outp[148500,150000]
let cut_outn = outn[148500,150000]
let cut_emf = emf[148500,150000]
let cut_xcm = xcm[148500,150000]
setplot new
let time = tran2.cut_time
let outp = tran2.cut_outp
let outn = tran2.cut_outn
let emf = tran2.cut_emf
let xcm = tran2.cut_xcm
setscale time
wrdata level4.dat outp outn emf xcm
setplot tran2
echo -23 level4.dat >> compression.idx

* last 15 ns at -20 dBm
let cut_time = time[178500,180000]
let cut_outp = outp[178500,180000]
let cut_outn = outn[178500,180000]
let cut_emf = emf[178500,180000]
let cut_xcm = xcm[178500,180000]
setplot new
let time = tran2.cut_time
let outp = tran2.cut_outp
let outn = tran2.cut_outn
let emf = tran2.cut_emf
let xcm = tran2.cut_xcm
setscale time
wrdata level5.dat outp outn emf xcm
setplot tran2
echo -20 level5.dat >> compression.idx

* last 15 ns at -16 dBm
let cut_time = time[208500,210000]
let cut_outp = outp[208500,210000]
let cut_outn = outn[208500,210000]
let cut_emf = emf[208500,210000]
let cut_xcm = xcm[208500,210000]
setplot new
let time = tran2.cut_time
let outp = tran2.cut_outp
let outn = tran2.cut_outn
let emf = tran2.cut_emf
let xcm = tran2.cut_xcm
setscale time
wrdata level6.dat outp outn emf xcm
setplot tran2
echo -16 level6.dat >> compression.idx

* last 15 ns at -12 dBm
let cut_time = time[238500,240000]
let cut_outp = outp[238500,240000]
let cut_outn = outn[238500,240000]
let cut_emf = emf[238500,240000]
let cut_xcm = xcm[238500,240000]
setplot new
let time = tran2.cut_time
let outp = tran2.cut_outp
let outn = tran2.cut_outn
let emf = tran2.cut_emf
let xcm = tran2.cut_xcm
setscale time
wrdata level7.dat outp outn emf xcm
setplot tran2
echo -12 level7.dat >> compression.idx
.endc
.end
