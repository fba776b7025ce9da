Kit rppd resistor noise against its own resistance, 85 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 85

ibias 0 a dc 0 ac 1
xr1 a 0 0 rppd w=1e-6 l=10e-6 b=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* noise with no bias, so no flicker term
noise v(a) ibias dec 5 1e6 1e8
setplot noise1
wrdata noise.dat onoise_spectrum

* resistance from the slope of a small dc sweep
dc ibias 1e-6 2e-6 1e-6
let va = v(a)
wrdata dc.dat va
.endc
.end
