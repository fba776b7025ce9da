* Pribal start-up after supply ramp

* Copy the core's loads for the probes
* Keep these equal to M3, R3, M4 and R4 of the core schematic, unit for unit.
.param m3_units=2 m3_w=5u m3_l=0.3u m3_ng=2
.param r3_bars=2 r3_w=2u r3_l=5.6u
.param m4_units=9 m4_w=5u m4_l=0.3u m4_ng=2
.param r4_bars=9 r4_w=2u r4_l=5.6u
.csparam m3_units={m3_units}
.csparam r3_bars={r3_bars}
.csparam m4_units={m4_units}
.csparam r4_bars={r4_bars}

.include design/pribal.spice
.include benches/fixture.spice
xdut vdd 0 in ibias outp outn 0 pribal

* Ramp the supply, no input
vsupply supply 0 pwl(0 0 1u {vdd})
vsource emf 0 dc 0

* Probe the load thresholds
* Each probe is one 2 um finger of the loads' length, held by ideal copies of VDD, VBP and its
* load's drain, so it sees that load's Vgs and Vds and draws nothing from the circuit.
eprobe_source probe_s 0 vdd 0 1
eprobe_gate probe_g 0 xdut.vbp 0 1
eprobe_drain3 probe_d3 0 xdut.xp 0 1
eprobe_drain4 probe_d4 0 xdut.xn 0 1
xprobe3 probe_d3 probe_g probe_s probe_s sg13_lv_pmos w=2u l={m3_l} ng=1 mm_ok=0
xprobe4 probe_d4 probe_g probe_s probe_s sg13_lv_pmos w=2u l={m4_l} ng=1 mm_ok=0

* Probe the load currents
* One unit of each load and one bar of each rppd, copies of the core's with no mismatch, sit
* between the same ideal copies of VDD, VBP and their node, each fed through a 0 V source
* from the VDD copy, so the deck reads the current that the core's load carries (DC, with RF3
* and RF4 carrying no current, M3's and M4's gates sit at VBP). Devices cannot be probed by
* name on the extracted netlist, which renumbers them.
vcopy_m3 probe_s copy_m3 0
xcopy_m3 probe_d3 probe_g copy_m3 probe_s sg13_lv_pmos w={m3_w} l={m3_l} ng={m3_ng} rfmode=1 mm_ok=0
vcopy_r3 probe_s copy_r3 0
xcopy_r3 probe_d3 copy_r3 0 rppd w={r3_w} l={r3_l} b=0 mm_ok=0
vcopy_m4 probe_s copy_m4 0
xcopy_m4 probe_d4 probe_g copy_m4 probe_s sg13_lv_pmos w={m4_w} l={m4_l} ng={m4_ng} rfmode=1 mm_ok=0
vcopy_r4 probe_s copy_r4 0
xcopy_r4 probe_d4 copy_r4 0 rppd w={r4_w} l={r4_l} b=0 mm_ok=0

* KLU, a quarter faster than SPARSE 1.3 in the compression sweep with the same results there
.options method=gear reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(in) v(vdd) @rsupply[i] @cdecap[i]
+ v(xdut.xp) v(xdut.xn) v(xdut.xcm) v(xdut.vbp) v(xdut.vgcg)
+ @n.xprobe3.nsg13_lv_pmos[vth] @n.xprobe4.nsg13_lv_pmos[vth]
+ i(vcopy_m3) i(vcopy_r3) i(vcopy_m4) i(vcopy_r4)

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
let im3 = m3_units*i(vcopy_m3)
let ir3 = r3_bars*i(vcopy_r3)
let im4 = m4_units*i(vcopy_m4)
let ir4 = r4_bars*i(vcopy_r4)
wrdata startup.dat outp outn xp xn xcm vbp vgcg in vdd ichip vt3 vt4 im3 ir3 im4 ir4
.endc
.end
