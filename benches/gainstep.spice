* Pribal gain step under its control RTL

.include design/pribal.spice
.include benches/fixture.spice
xdut vdd 0 in ibias outp outn gainlow pribal
vsupply supply 0 {vdd}
vsource emf 0 dc 0 ac 1

* Drive GAINLOW from the RTL, or from a source in the AC runs
* libvvp runs only once a process, and a second analysis with d_cosim in the circuit warns
* and drives nothing. The AC runs therefore rebuild the circuit with cosim = 0.
.param cosim = 1
.if (cosim == 1)

* Clock and stimulus
aclock 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[32meg 32meg] duty_cycle=0.5 init_phase=0
+ rise_delay=0.1n fall_delay=0.1n
astimulus [rst_n request_low] stimulus
.model stimulus d_source input_file="gainstep_stimulus.txt"

* Control RTL in Icarus
acontrol [clk rst_n request_low] [gain_low] control
.model control d_cosim simulation="ivlng" sim_args=["gainstep.vvp"]

* Bridge into the kit inverter
abridge [gain_low] [gainlow] bridge
.model bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n

.else
vgainlow gainlow 0 dc 0
.endif

* KLU, a quarter faster than SPARSE 1.3 in the compression sweep with the same results there
.options method=gear reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames

* Write the stimulus
* The wrapper sets a dwell of 2048 cycles (64 us). Reset ends at 1 us, so the dwell runs out
* near 65 us. Each request comes 1 us after the dwell allows it, and each change then has
* a dwell of record before the next one.
echo 0 0s 0s > gainstep_stimulus.txt
echo 1u 1s 0s >> gainstep_stimulus.txt
echo 66u 1s 1s >> gainstep_stimulus.txt
echo 131u 1s 0s >> gainstep_stimulus.txt

* Compile the RTL
* Leave a placeholder that vvp refuses, because a missing file stalls the co-simulation.
* A failed compile then leaves gain_low flat, and the measurement refuses the run.
echo not compiled > gainstep.vvp
shell sh -c "iverilog -g2012 -o compiled.vvp $ROOT/benches/gainstep_top.sv $ROOT/rtl/pribal_gain_control.sv && mv -f compiled.vvp gainstep.vvp"

* Run both changes
* The run starts from the operating point at full supply with reset asserted. The startup
* bench covers the supply ramp.
save v(gainlow) v(outp) v(outn) v(xdut.xcm) v(xdut.vbp) v(xdut.xgain.gs)
tran 10n 196u 0 20n
let diff = v(outp) - v(outn)
let xcm = v(xdut.xcm)
let vbp = v(xdut.vbp)
let gate = v(xdut.xgain.gs)
let pin = v(gainlow)
wrdata gainstep.dat diff xcm vbp gate pin
eprint rst_n request_low gain_low > gainstep_events.txt

* Rebuild without the co-simulation
alterparam cosim = 0
reset
save v(in) v(outp) v(outn) v(xdut.xp) v(xdut.xn) i(vpad) v(vdd)
+ v(gainlow) v(xdut.xcm) v(xdut.vbp) v(xdut.xgain.gs)

* Sweep high gain
op
let level = v(vdd)
set level = "$&level"
let diff = v(outp) - v(outn)
let xcm = v(xdut.xcm)
let vbp = v(xdut.vbp)
let gate = v(xdut.xgain.gs)
let pin = v(gainlow)
let supply = v(vdd)
echo state diff xcm vbp gate pin supply > gainstep_levels.txt
echo 0 $&diff $&xcm $&vbp $&gate $&pin $&supply >> gainstep_levels.txt
ac dec 40 100meg 3g
let in = v(in)
let outp = v(outp)
let outn = v(outn)
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let pad = v(in)
let ipad = i(vpad)
wrdata gainstep_ac_high.dat in outp outn xp xn pad ipad

* Sweep low gain
alter vgainlow dc = $level
op
let diff = v(outp) - v(outn)
let xcm = v(xdut.xcm)
let vbp = v(xdut.vbp)
let gate = v(xdut.xgain.gs)
let pin = v(gainlow)
let supply = v(vdd)
echo 1 $&diff $&xcm $&vbp $&gate $&pin $&supply >> gainstep_levels.txt
ac dec 40 100meg 3g
let in = v(in)
let outp = v(outp)
let outn = v(outn)
let xp = v(xdut.xp)
let xn = v(xdut.xn)
let pad = v(in)
let ipad = i(vpad)
wrdata gainstep_ac_low.dat in outp outn xp xn pad ipad
.endc
.end
