* Pribal start-up after supply ramp

.include design/pribal.spice
.include benches/fixture.spice
xdut vdd 0 in ibias outp outn 0 pribal

* Ramp the supply, no input
vsupply supply 0 pwl(0 0 1u {vdd})
vsource emf 0 dc 0

* Probe the load thresholds
* Each probe is one 2 um finger of the 0.13 um loads, held by ideal copies of VDD, VBP and its
* load's drain, so it sees that load's Vgs and Vds and draws nothing from the circuit.
eprobe_source probe_s 0 vdd 0 1
eprobe_gate probe_g 0 xdut.vbp 0 1
eprobe_drain3 probe_d3 0 xdut.xp 0 1
eprobe_drain4 probe_d4 0 xdut.xn 0 1
xprobe3 probe_d3 probe_g probe_s probe_s sg13_lv_pmos w=2u l=0.13u ng=1 mm_ok=0
xprobe4 probe_d4 probe_g probe_s probe_s sg13_lv_pmos w=2u l=0.13u ng=1 mm_ok=0

* KLU, a quarter faster than SPARSE 1.3 in the compression sweep with the same results there
.options method=gear reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(in) v(vdd) @rsupply[i] @cdecap[i]
+ v(xdut.xp) v(xdut.xn) v(xdut.xcm) v(xdut.vbp) v(xdut.vgcg)
+ @n.xprobe3.nsg13_lv_pmos[vth] @n.xprobe4.nsg13_lv_pmos[vth]

* Ramp the supply and run 5 us
* The 0.2 ns limit carries ngspice through the relaxation edges near 1 us, where 0.5 ns
* steps stop it on timestep too small at typ.
tran 0.1n 5u 0 0.2n uic

* Export the records
let outp = v(outp)
let outn = v(outn)
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let xcm = v(xdut.xcm)
let vbp = v(xdut.vbp)
let vgcg = v(xdut.vgcg)
let in = v(in)
let vdd = v(vdd)
let ichip = @rsupply[i] - @cdecap[i]
let vt3 = @n.xprobe3.nsg13_lv_pmos[vth]
let vt4 = @n.xprobe4.nsg13_lv_pmos[vth]
wrdata startup.dat outp outn xp xn xcm vbp vgcg in vdd ichip vt3 vt4
.endc
.end
