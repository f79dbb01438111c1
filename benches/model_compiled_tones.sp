* model_compiled_tones: the compiled Verilog-A model driven by up to two IF tones

* The compiled model stands in for the transistors, so the corner's netlist is not included.
.include $SIGNOFF_HEADER
.include sources.spice
.param mode_high=0 plo=3 stop=2.8n
.param freq1=1.25g emf1=0.0282843 freq2=1g emf2=0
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

* IF tones in series, EMF in volts, a tone at zero EMF silent
VIF1 ifa ifs1 SIN(0 {emf1} {freq1} 0 0 0)
VIF2 ifs1 ifb SIN(0 {emf2} {freq2} 0 0 0)

.save v(rfout) v(ifa) v(ifb) v(ifp) v(ifn) v(lopa) v(lona) v(lop) v(lon) i(vcc) v(iref)

.control
set wr_singlescale
set wr_vecnames
tran 0.25p $&stop 0 0.25p
wrdata tones.txt v(rfout) v(ifa) v(ifb) v(ifp) v(ifn) v(lopa) v(lona) v(lop) v(lon) i(vcc) v(iref)
.endc

.end
