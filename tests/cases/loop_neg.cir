One transconductor loop, negative feedback, both injections, beside a DF loop peaking at 0.5
.param gm=10m rdrive=100 cdrive=1p rload=300 cload=2p

* voltage injection
gdrive a 0 b 0 {gm}
rdrive a 0 {rdrive}
cdrive a 0 {cdrive}
vinj b a dc 0 ac 1
rload b 0 {rload}
cload b 0 {cload}

* current injection
gdrivei ai 0 bi 0 {gm}
rdrivei ai 0 {rdrive}
cdrivei ai 0 {cdrive}
iinj 0 joint dc 0 ac 1
vsensea joint ai 0
vsenseb joint bi 0
rloadi bi 0 {rload}
cloadi bi 0 {cload}

* DF loop, a transconductor into a 1 kohm tank of Q 1: return ratio peaks at g times 1 kohm at f, both injections
.param gdf=0.5m fdf=1e8
gdf dfa 0 dfb 0 {gdf}
rdfa dfa 0 2k
ldfa dfa 0 {1k/(6.283185307179586*fdf)}
cdfa dfa 0 {1/(6.283185307179586*fdf*1k)}
vdfinj dfb dfa dc 0 ac 1
rdfb dfb 0 2k
gdfi dfai 0 dfbi 0 {gdf}
rdfai dfai 0 2k
ldfai dfai 0 {1k/(6.283185307179586*fdf)}
cdfai dfai 0 {1/(6.283185307179586*fdf*1k)}
idfinj 0 dfjoint dc 0 ac 1
vdfsensea dfjoint dfai 0
vdfsenseb dfjoint dfbi 0
rdfbi dfbi 0 2k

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

* DF loop from 1 kHz
ac dec 20 1e3 1e10
let va = v(dfa)
let vb = v(dfb)
let ia = i(vdfsensea)
let ib = i(vdfsenseb)
wrdata df_v.dat va vb
wrdata df_i.dat ia ib
.endc
.end
