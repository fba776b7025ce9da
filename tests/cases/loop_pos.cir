One transconductor loop, positive feedback, both injections
.param gm=10m rdrive=100 cdrive=1p rload=300 cload=2p

* voltage injection
gdrive 0 a b 0 {gm}
rdrive a 0 {rdrive}
cdrive a 0 {cdrive}
vinj b a dc 0 ac 1
rload b 0 {rload}
cload b 0 {cload}

* current injection
gdrivei 0 ai bi 0 {gm}
rdrivei ai 0 {rdrive}
cdrivei ai 0 {cdrive}
iinj 0 joint dc 0 ac 1
vsensea joint ai 0
vsenseb joint bi 0
rloadi bi 0 {rload}
cloadi bi 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 9e4 9e10
let va = v(a)
let vb = v(b)
let ia = i(vsensea)
let ib = i(vsenseb)
wrdata loop_v.dat va vb
wrdata loop_i.dat ia ib
.endc
.end
