Two-pole common-mode loop, gain 100, poles 1 MHz and 100 MHz, beside DF loops peaking at 0.95 and 1.05
.param twopi=6.283185307179586
.param p1=1e6 p2=100e6
.param gm1=10m r1=1k c1={1/(twopi*p1*r1)}
.param gm2={10/75} rdrive=100 rload=300
.param cdrive={1/(twopi*p2*75)/3} cload={2/(twopi*p2*75)/3}

* voltage injection
gfirst x 0 b 0 {gm1}
rfirst x 0 {r1}
cfirst x 0 {c1}
gdrive 0 a x 0 {gm2}
rdrive a 0 {rdrive}
cdrive a 0 {cdrive}
vinj b a dc 0 ac 1
rload b 0 {rload}
cload b 0 {cload}

* current injection
gfirsti xi 0 bi 0 {gm1}
rfirsti xi 0 {r1}
cfirsti xi 0 {c1}
gdrivei 0 ai xi 0 {gm2}
rdrivei ai 0 {rdrive}
cdrivei ai 0 {cdrive}
iinj 0 joint dc 0 ac 1
vsensea joint ai 0
vsenseb joint bi 0
rloadi bi 0 {rload}
cloadi bi 0 {cload}

* DF loop peaking at 0.95 at 1 GHz
.param gdf=0.95m fdf=1e9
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

* DF loop peaking at 1.05 at 1 GHz
.param gdfhigh=1.05m fdfhigh=1e9
gdfhigh dfhigha 0 dfhighb 0 {gdfhigh}
rdfhigha dfhigha 0 2k
ldfhigha dfhigha 0 {1k/(6.283185307179586*fdfhigh)}
cdfhigha dfhigha 0 {1/(6.283185307179586*fdfhigh*1k)}
vdfhighinj dfhighb dfhigha dc 0 ac 1
rdfhighb dfhighb 0 2k
gdfhighi dfhighai 0 dfhighbi 0 {gdfhigh}
rdfhighai dfhighai 0 2k
ldfhighai dfhighai 0 {1k/(6.283185307179586*fdfhigh)}
cdfhighai dfhighai 0 {1/(6.283185307179586*fdfhigh*1k)}
idfhighinj 0 dfhighjoint dc 0 ac 1
vdfhighsensea dfhighjoint dfhighai 0
vdfhighsenseb dfhighjoint dfhighbi 0
rdfhighbi dfhighbi 0 2k

* DF loop peaking at 1.05 at 10^3.7 Hz, a point of the sweep
.param gdflow=1.05m fdflow=5011.872336272722
gdflow dflowa 0 dflowb 0 {gdflow}
rdflowa dflowa 0 2k
ldflowa dflowa 0 {1k/(6.283185307179586*fdflow)}
cdflowa dflowa 0 {1/(6.283185307179586*fdflow*1k)}
vdflowinj dflowb dflowa dc 0 ac 1
rdflowb dflowb 0 2k
gdflowi dflowai 0 dflowbi 0 {gdflow}
rdflowai dflowai 0 2k
ldflowai dflowai 0 {1k/(6.283185307179586*fdflow)}
cdflowai dflowai 0 {1/(6.283185307179586*fdflow*1k)}
idflowinj 0 dflowjoint dc 0 ac 1
vdflowsensea dflowjoint dflowai 0
vdflowsenseb dflowjoint dflowbi 0
rdflowbi dflowbi 0 2k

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


* DF loops from 1 kHz
ac dec 20 1e3 1e10
let va = v(dfa)
let vb = v(dfb)
let ia = i(vdfsensea)
let ib = i(vdfsenseb)
wrdata df_v.dat va vb
wrdata df_i.dat ia ib
let va = v(dfhigha)
let vb = v(dfhighb)
let ia = i(vdfhighsensea)
let ib = i(vdfhighsenseb)
wrdata df_high_v.dat va vb
wrdata df_high_i.dat ia ib
let va = v(dflowa)
let vb = v(dflowb)
let ia = i(vdflowsensea)
let ib = i(vdflowsenseb)
wrdata df_low_v.dat va vb
wrdata df_low_i.dat ia ib
.endc
.end
