* model_one_tone: the transistors driven by one IF tone, or silent at zero EMF, for the model fit and comparison

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include fixture.spice
.param mode_high=0 plo=3 stop=1.8n
.param freq1=1g emf1=0.0282843
.csparam stop={stop}

* IF tone, EMF in volts
VIF1 ifa ifb SIN(0 {emf1} {freq1} 0 0 0)

.save v(rfout) v(ifa) v(ifb) v(ifp) v(ifn) v(lopa) v(lona) v(lop) v(lon) i(vcc) v(iref)

.control
set wr_singlescale
set wr_vecnames
tran 0.25p $&stop 0 0.25p
wrdata tones.txt v(rfout) v(ifa) v(ifb) v(ifp) v(ifn) v(lopa) v(lona) v(lop) v(lon) i(vcc) v(iref)
.endc

.end
