Three-pole loop, gain 1000, poles 1, 30 and 100 MHz, negative feedback, beside a DF loop peaking at 0.5
.param twopi=6.283185307179586
.param p1=1e6 p2=100e6 p3=30e6
.param gm1=100m r1=1k c1={1/(twopi*p1*r1)}
.param gm3=1m r3=1k c3={1/(twopi*p3*r3)}
.param gm2={10/75} rdrive=100 rload=300
.param cdrive={1/(twopi*p2*75)/3} cload={2/(twopi*p2*75)/3}

* voltage injection
gfirst x 0 b 0 {gm1}
rfirst x 0 {r1}
cfirst x 0 {c1}
gbuffer 0 y x 0 {gm3}
rbuffer y 0 {r3}
cbuffer y 0 {c3}
gdrive 0 a y 0 {gm2}
rdrive a 0 {rdrive}
cdrive a 0 {cdrive}
vinj b a dc 0 ac 1
rload b 0 {rload}
cload b 0 {cload}

* current injection
gfirsti xi 0 bi 0 {gm1}
rfirsti xi 0 {r1}
cfirsti xi 0 {c1}
gbufferi 0 yi xi 0 {gm3}
rbufferi yi 0 {r3}
cbufferi yi 0 {c3}
gdrivei 0 ai yi 0 {gm2}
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
ac dec 50 1e4 1e10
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
