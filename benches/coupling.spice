* Pribal coupling network corners

.include design/pribal.spice
.include benches/fixture.spice
xdut vdd 0 in ibias outp outn 0 pribal
vsupply supply 0 {vdd}
vsource emf 0 dc 0 ac 1

* Find the operating point as the ac bench does
.options gmin=1e-13
.options noopiter
.nodeset v(vdd)={vdd} v(outp)=0.55 v(outn)=0.55

.control
set wr_singlescale
set wr_vecnames
save v(xdut.xp) v(xdut.xn) v(xdut.xcore.g3) v(xdut.g4)

* Sweep 1 MHz to 100 GHz
ac dec 40 1meg 100g

* Export each load's gate and the output that drives it
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let g3 = v(xdut.xcore.g3)
let g4 = v(xdut.g4)
wrdata coupling.dat xp xn g3 g4
.endc
.end
