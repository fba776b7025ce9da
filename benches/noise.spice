* Pribal noise figure

.include design/pribal.spice
.include benches/fixture.spice
xdut vdd 0 in ibias outp outn 0 pribal
vsupply supply 0 {vdd}
vsource emf 0 dc 0 ac 1

* Find the operating point as the ac bench does. Without these options one fast_cold run of a
* trial sizing solved to a false point and read 52 dB (2026-12-25).
.options gmin=1e-13
.options noopiter
.nodeset v(vdd)={vdd} v(outp)=0.55 v(outn)=0.55

.control
set wr_singlescale
set wr_vecnames

* Sweep the differential output, referred to the source
noise v(outp,outn) vsource dec 40 100meg 3g
setplot noise1
wrdata noise.dat inoise_spectrum

* List each device's noise at 900 MHz and at 1.4 GHz, the band's top, for the budget
noise v(outp,outn) vsource lin 1 900meg 900meg 1
print all > contributions_900m.txt
noise v(outp,outn) vsource lin 1 1.4g 1.4g 1
print all > contributions_1g4.txt
.endc
.end
