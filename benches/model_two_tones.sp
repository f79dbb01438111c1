* model_two_tones: the transistors driven by two IF tones, for the model comparison

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include fixture.spice
.param mode_high=0 plo=3 stop=2.8n
.param freq1=0.5g emf1=0.0282843 freq2=2.5g emf2=0.0282843
.csparam stop={stop}

* IF tones in series, EMF in volts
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
