* model_filter_grid: the compiled Verilog-A model on the 50 MHz IF grid to 4 GHz, 3.75 GHz left out

* The compiled model stands in for the transistors, so the corner's netlist is not included.
.include $SIGNOFF_HEADER
.include sources.spice
.param mode_high=0 plo=3 stop=22.4n emf=0.00282843
.csparam stop={stop}

* model card, the typical corner's fit until a run sets its own
.param r_if=109.978 v_ifcm=0.986009 h_if=0.901245 f_if=1.70311e+09 q_if=0.687368
.param g_lp=5.51655 vsat_lp=0.144951 g_hl=6.28444 vsat_hl=0.220024
.param r_lo=82.1081 v_knee=0.05 leak_lp=0.000294472 leak_hl=0.000537537
.param r_out=50 r_iref=10592.3 i_lp=0.0188124 i_hl=0.0292118

NDUT ifp ifn lop lon rfout iref mode vcc 0 mixer
.model mixer upmixer_va r_if={r_if} v_ifcm={v_ifcm} h_if={h_if} f_if={f_if} q_if={q_if}
+ g_lp={g_lp} vsat_lp={vsat_lp} g_hl={g_hl} vsat_hl={vsat_hl}
+ r_lo={r_lo} v_knee={v_knee} leak_lp={leak_lp} leak_hl={leak_hl}
+ r_out={r_out} r_iref={r_iref} i_lp={i_lp} i_hl={i_hl}

* IF tones in series, each at EMF emf, in Newman's phases of the 80-tone grid to keep the crest low
* Generated: the VIF lines are the output of python3 -m upmixer.modelbench grid_sources.
VIF0 ifa ifs1 SIN(0 {emf} 5e+07 0 0 0)
VIF1 ifs1 ifs2 SIN(0 {emf} 1e+08 0 0 2.25)
VIF2 ifs2 ifs3 SIN(0 {emf} 1.5e+08 0 0 9)
VIF3 ifs3 ifs4 SIN(0 {emf} 2e+08 0 0 20.25)
VIF4 ifs4 ifs5 SIN(0 {emf} 2.5e+08 0 0 36)
VIF5 ifs5 ifs6 SIN(0 {emf} 3e+08 0 0 56.25)
VIF6 ifs6 ifs7 SIN(0 {emf} 3.5e+08 0 0 81)
VIF7 ifs7 ifs8 SIN(0 {emf} 4e+08 0 0 110.2)
VIF8 ifs8 ifs9 SIN(0 {emf} 4.5e+08 0 0 144)
VIF9 ifs9 ifs10 SIN(0 {emf} 5e+08 0 0 182.2)
VIF10 ifs10 ifs11 SIN(0 {emf} 5.5e+08 0 0 225)
VIF11 ifs11 ifs12 SIN(0 {emf} 6e+08 0 0 272.2)
VIF12 ifs12 ifs13 SIN(0 {emf} 6.5e+08 0 0 324)
VIF13 ifs13 ifs14 SIN(0 {emf} 7e+08 0 0 20.25)
VIF14 ifs14 ifs15 SIN(0 {emf} 7.5e+08 0 0 81)
VIF15 ifs15 ifs16 SIN(0 {emf} 8e+08 0 0 146.2)
VIF16 ifs16 ifs17 SIN(0 {emf} 8.5e+08 0 0 216)
VIF17 ifs17 ifs18 SIN(0 {emf} 9e+08 0 0 290.2)
VIF18 ifs18 ifs19 SIN(0 {emf} 9.5e+08 0 0 9)
VIF19 ifs19 ifs20 SIN(0 {emf} 1e+09 0 0 92.25)
VIF20 ifs20 ifs21 SIN(0 {emf} 1.05e+09 0 0 180)
VIF21 ifs21 ifs22 SIN(0 {emf} 1.1e+09 0 0 272.2)
VIF22 ifs22 ifs23 SIN(0 {emf} 1.15e+09 0 0 9)
VIF23 ifs23 ifs24 SIN(0 {emf} 1.2e+09 0 0 110.2)
VIF24 ifs24 ifs25 SIN(0 {emf} 1.25e+09 0 0 216)
VIF25 ifs25 ifs26 SIN(0 {emf} 1.3e+09 0 0 326.2)
VIF26 ifs26 ifs27 SIN(0 {emf} 1.35e+09 0 0 81)
VIF27 ifs27 ifs28 SIN(0 {emf} 1.4e+09 0 0 200.2)
VIF28 ifs28 ifs29 SIN(0 {emf} 1.45e+09 0 0 324)
VIF29 ifs29 ifs30 SIN(0 {emf} 1.5e+09 0 0 92.25)
VIF30 ifs30 ifs31 SIN(0 {emf} 1.55e+09 0 0 225)
VIF31 ifs31 ifs32 SIN(0 {emf} 1.6e+09 0 0 2.25)
VIF32 ifs32 ifs33 SIN(0 {emf} 1.65e+09 0 0 144)
VIF33 ifs33 ifs34 SIN(0 {emf} 1.7e+09 0 0 290.2)
VIF34 ifs34 ifs35 SIN(0 {emf} 1.75e+09 0 0 81)
VIF35 ifs35 ifs36 SIN(0 {emf} 1.8e+09 0 0 236.2)
VIF36 ifs36 ifs37 SIN(0 {emf} 1.85e+09 0 0 36)
VIF37 ifs37 ifs38 SIN(0 {emf} 1.9e+09 0 0 200.2)
VIF38 ifs38 ifs39 SIN(0 {emf} 1.95e+09 0 0 9)
VIF39 ifs39 ifs40 SIN(0 {emf} 2e+09 0 0 182.2)
VIF40 ifs40 ifs41 SIN(0 {emf} 2.05e+09 0 0 0)
VIF41 ifs41 ifs42 SIN(0 {emf} 2.1e+09 0 0 182.2)
VIF42 ifs42 ifs43 SIN(0 {emf} 2.15e+09 0 0 9)
VIF43 ifs43 ifs44 SIN(0 {emf} 2.2e+09 0 0 200.2)
VIF44 ifs44 ifs45 SIN(0 {emf} 2.25e+09 0 0 36)
VIF45 ifs45 ifs46 SIN(0 {emf} 2.3e+09 0 0 236.2)
VIF46 ifs46 ifs47 SIN(0 {emf} 2.35e+09 0 0 81)
VIF47 ifs47 ifs48 SIN(0 {emf} 2.4e+09 0 0 290.2)
VIF48 ifs48 ifs49 SIN(0 {emf} 2.45e+09 0 0 144)
VIF49 ifs49 ifs50 SIN(0 {emf} 2.5e+09 0 0 2.25)
VIF50 ifs50 ifs51 SIN(0 {emf} 2.55e+09 0 0 225)
VIF51 ifs51 ifs52 SIN(0 {emf} 2.6e+09 0 0 92.25)
VIF52 ifs52 ifs53 SIN(0 {emf} 2.65e+09 0 0 324)
VIF53 ifs53 ifs54 SIN(0 {emf} 2.7e+09 0 0 200.2)
VIF54 ifs54 ifs55 SIN(0 {emf} 2.75e+09 0 0 81)
VIF55 ifs55 ifs56 SIN(0 {emf} 2.8e+09 0 0 326.2)
VIF56 ifs56 ifs57 SIN(0 {emf} 2.85e+09 0 0 216)
VIF57 ifs57 ifs58 SIN(0 {emf} 2.9e+09 0 0 110.2)
VIF58 ifs58 ifs59 SIN(0 {emf} 2.95e+09 0 0 9)
VIF59 ifs59 ifs60 SIN(0 {emf} 3e+09 0 0 272.2)
VIF60 ifs60 ifs61 SIN(0 {emf} 3.05e+09 0 0 180)
VIF61 ifs61 ifs62 SIN(0 {emf} 3.1e+09 0 0 92.25)
VIF62 ifs62 ifs63 SIN(0 {emf} 3.15e+09 0 0 9)
VIF63 ifs63 ifs64 SIN(0 {emf} 3.2e+09 0 0 290.2)
VIF64 ifs64 ifs65 SIN(0 {emf} 3.25e+09 0 0 216)
VIF65 ifs65 ifs66 SIN(0 {emf} 3.3e+09 0 0 146.2)
VIF66 ifs66 ifs67 SIN(0 {emf} 3.35e+09 0 0 81)
VIF67 ifs67 ifs68 SIN(0 {emf} 3.4e+09 0 0 20.25)
VIF68 ifs68 ifs69 SIN(0 {emf} 3.45e+09 0 0 324)
VIF69 ifs69 ifs70 SIN(0 {emf} 3.5e+09 0 0 272.2)
VIF70 ifs70 ifs71 SIN(0 {emf} 3.55e+09 0 0 225)
VIF71 ifs71 ifs72 SIN(0 {emf} 3.6e+09 0 0 182.2)
VIF72 ifs72 ifs73 SIN(0 {emf} 3.65e+09 0 0 144)
VIF73 ifs73 ifs74 SIN(0 {emf} 3.7e+09 0 0 110.2)
VIF74 ifs74 ifs75 SIN(0 {emf} 3.8e+09 0 0 56.25)
VIF75 ifs75 ifs76 SIN(0 {emf} 3.85e+09 0 0 36)
VIF76 ifs76 ifs77 SIN(0 {emf} 3.9e+09 0 0 20.25)
VIF77 ifs77 ifs78 SIN(0 {emf} 3.95e+09 0 0 9)
VIF78 ifs78 ifb SIN(0 {emf} 4e+09 0 0 2.25)

.save v(rfout) v(ifa) v(ifb) v(ifp) v(ifn) v(lopa) v(lona) v(lop) v(lon) i(vcc) v(iref)

.control
set wr_singlescale
set wr_vecnames
tran 0.25p $&stop 0 0.25p
wrdata grid.txt v(rfout) v(ifa) v(ifb) v(ifp) v(ifn) v(lopa) v(lona) v(lop) v(lon) i(vcc) v(iref)
.endc

.end
