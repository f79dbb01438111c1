npn13G2 DC sweep of V_BE at V_CE = 1.2 V

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerMOShv.lib mos_tt

.temp {temp_c}

* common-emitter bias, self-heating on
VC c 0 1.2
VB b 0 0.8
XQ1 c b 0 0 npn13G2 Nx={nx} selft=1

* Start the thermal node a few kelvin up. From zero, the first Newton pass
* above about 70 C feeds NaN to the VBIC temperature limiter and falls back
* to gmin stepping.
.nodeset v(xq1.t)=5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vb#branch vc#branch xq1.t

* sweep the base and keep the collector and base currents
dc VB 0.5 1.2 1m
let ic = -vc#branch
let ib = -vb#branch
let dt = v(xq1.t)
wrdata npn_dc.txt ic ib dt
.endc

.end
