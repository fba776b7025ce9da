* Pribal start-up after supply ramp

.include design/pribal.spice
.include benches/fixture.spice
xdut vdd 0 in ibias outp outn pribal

* supply ramp, no input
vsupply supply 0 pwl(0 0 1u {vdd})
vsource emf 0 dc 0

* The cross-coupled loads relax for about a microsecond after the ramp (see the start-up note);
* a tenth of a femtofarad on every node and 0.2 ns steps carry ngspice through their edges
.options method=gear reltol=1e-4 cshunt=1e-16

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(supply) i(vsupply) v(in) v(xdut.vbp) v(xdut.vgcg) @n.xdut.xcore.xm2.nsg13_lv_nmos[ids] @n.xdut.xbias.xm2r.nsg13_lv_nmos[ids]
tran 0.1n 5u 0 0.2n uic

* bias points at the end of the run
meas tran vbp_v find v(xdut.vbp) at=5u
meas tran vgcg_v find v(xdut.vgcg) at=5u
meas tran in_v find v(in) at=5u
meas tran cs_current find @n.xdut.xcore.xm2.nsg13_lv_nmos[ids] at=5u
meas tran replica_current find @n.xdut.xbias.xm2r.nsg13_lv_nmos[ids] at=5u
let ratio = cs_current / (32 * replica_current)
echo "cs_ratio = $&ratio"

* export for measure.tcl
let outp = v(outp)
let outn = v(outn)
let supply = v(supply)
let isupply = -i(vsupply)
wrdata startup.dat outp outn supply isupply
.endc
.end
