* Ideal gain-step records with known settling, glitch and step

* Exponential moves with known time constants, so each settles into 5 mV after
* tau ln(move / 5 mV): ln 20 for XCM, ln 6 for VBP and ln 240 for the gate.
* Order 1 makes the change to low gain the slower one with the gate last, order 2 makes
* the return slower with XCM last.
.param order = 1
.param state = 1
.param edge1 = 60u
.param edge2 = 120u
.param tau_xcm1 = {order == 1 ? 4u : 2u}
.param tau_xcm2 = {order == 1 ? 2u : 6u}
.param tau_gate1 = {order == 1 ? 3u : 1.5u}
.param tau_gate2 = {order == 1 ? 1.5u : 3u}
.param bump1 = {order == 1 ? 3m : 1.2m}
.param bump2 = {order == 1 ? -1.2m : -3m}

* Bias points and switch gate
bxcm xcm 0 v = time < edge1 ? 1.0 : (time < edge2 ? 1.1 - 0.1*exp(-(time - edge1)/tau_xcm1)
+ : 1.0 + 0.1*exp(-(time - edge2)/tau_xcm2))
bvbp vbp 0 v = time < edge1 ? 0.30 : (time < edge2 ? 0.27 + 0.03*exp(-(time - edge1)/1u)
+ : 0.30 - 0.03*exp(-(time - edge2)/1u))
bgate gate 0 v = time < edge1 ? 1.2 : (time < edge2 ? 1.2*exp(-(time - edge1)/tau_gate1)
+ : 1.2 - 1.2*exp(-(time - edge2)/tau_gate2))

* Output bumps 3 us after each change, narrow enough to vanish at the other change
bdiff diff 0 v = bump1*exp(-((time - edge1 - 3u)/0.5u)^2) + bump2*exp(-((time - edge2 - 3u)/0.5u)^2)

* Control events and bridge
astimulus [rst_n request_low gain_low] stimulus
.model stimulus d_source input_file="gainstep_case_stimulus.txt"
abridge [gain_low] [pin] bridge
.model bridge dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=0.1n t_fall=0.1n

* Outputs for the AC runs, a quarter of the gain in low gain (12.04 dB)
vsource in 0 dc 0 ac 1
rsource in 0 50
eoutp outp 0 in 0 {state == 1 ? 4 : 1}
eoutn outn 0 in 0 {state == 1 ? -2 : -0.5}
excore xp 0 in 0 {state == 1 ? 3 : 0.75}
excoren xn 0 in 0 {state == 1 ? -1.5 : -0.375}
rpad in pad 1m
vsense pad load 0
rload load 0 75

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell mkdir -p first second

echo 0 0s 0s 0s > gainstep_case_stimulus.txt
echo 1u 1s 0s 0s >> gainstep_case_stimulus.txt
echo 59.9u 1s 1s 0s >> gainstep_case_stimulus.txt
echo 60u 1s 1s 1s >> gainstep_case_stimulus.txt
echo 119.9u 1s 0s 1s >> gainstep_case_stimulus.txt
echo 120u 1s 0s 0s >> gainstep_case_stimulus.txt

* Write order 1
tran 10n 180u 0 20n
wrdata first/gainstep.dat diff xcm vbp gate pin
eprint rst_n request_low gain_low > first/gainstep_events.txt
echo state diff xcm vbp gate pin supply > first/gainstep_levels.txt
echo 0 0 1.0 0.30 1.2 0 1.2 >> first/gainstep_levels.txt
echo 1 0 1.1 0.27 0 1.2 1.2 >> first/gainstep_levels.txt

* Write order 2
alterparam order = 2
reset
tran 10n 180u 0 20n
wrdata second/gainstep.dat diff xcm vbp gate pin
eprint rst_n request_low gain_low > second/gainstep_events.txt
echo state diff xcm vbp gate pin supply > second/gainstep_levels.txt
echo 0 0 1.0 0.30 1.2 0 1.2 >> second/gainstep_levels.txt
echo 1 0 1.1 0.27 0 1.2 1.2 >> second/gainstep_levels.txt

* Write high and low gain
ac lin 21 2e8 2.2e9
let in = v(in)
let outp = v(outp)
let outn = v(outn)
let xp = v(xp)
let xn = v(xn)
let pad = v(pad)
let ipad = i(vsense)
wrdata first/gainstep_ac_high.dat in outp outn xp xn pad ipad
wrdata second/gainstep_ac_high.dat in outp outn xp xn pad ipad
alterparam state = 2
reset
ac lin 21 2e8 2.2e9
let in = v(in)
let outp = v(outp)
let outn = v(outn)
let xp = v(xp)
let xn = v(xn)
let pad = v(pad)
let ipad = i(vsense)
wrdata first/gainstep_ac_low.dat in outp outn xp xn pad ipad
wrdata second/gainstep_ac_low.dat in outp outn xp xn pad ipad
.endc
.end
