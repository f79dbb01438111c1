npn13G2 common-emitter Y parameters at V_CE = 1.2 V

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerMOShv.lib mos_tt

.temp {temp_c}

* Two copies share the bias. The first is driven at the base (y11, y21)
* and the second at the collector (y12, y22), so one AC run gives all four.
VB1 b1 0 dc 0.8 ac 1
VC1 c1 0 dc 1.2
XQ1 c1 b1 0 0 npn13G2 Nx={nx} selft=1

VB2 b2 0 dc 0.8
VC2 c2 0 dc 1.2 ac 1
XQ2 c2 b2 0 0 npn13G2 Nx={nx} selft=1

* Start the thermal nodes a few kelvin up. From zero, the first Newton pass
* above about 70 C feeds NaN to the VBIC temperature limiter and falls back
* to gmin stepping.
.nodeset v(xq1.t)=5 v(xq2.t)=5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
save b1 vb1#branch vc1#branch vb2#branch vc2#branch xq1.t

foreach vbe {vbe_list}
  alter VB1 dc = $vbe
  alter VB2 dc = $vbe

  * bias point
  op
  let vbe = v(b1)
  let ic = -vc1#branch
  let ib = -vb1#branch
  let dt = v(xq1.t)
  wrdata npn_op.txt vbe ic ib dt

  * Y parameters, isothermal because cth shorts the thermal node above a few tens of MHz
  ac dec 20 100Meg 200G
  let y11 = -vb1#branch
  let y21 = -vc1#branch
  let y12 = -vb2#branch
  let y22 = -vc2#branch
  wrdata npn_y.txt real(y11) imag(y11) real(y12) imag(y12) real(y21) imag(y21) real(y22) imag(y22)
end
.endc

.end
