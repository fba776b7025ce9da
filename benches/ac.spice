* Pribal small-signal response

.include design/pribal.spice
.include benches/fixture.spice
xdut vdd 0 in ibias outp outn pribal
vsupply supply 0 {vdd}
vsource emf 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* sweep
ac dec 40 10meg 10g

* export for measure.tcl
let in = v(in)
let outp = v(outp)
let outn = v(outn)
let pad = v(pad)
let ipad = i(vpad)
wrdata ac.dat in outp outn pad ipad
.endc
.end
