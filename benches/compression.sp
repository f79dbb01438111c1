* compression: one IF drive step at 1.25 GHz, in one mode

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include fixture.spice
.param mode_high=0 pif=-30

* IF tone, EMF for pif available
.param aif={sqrt(800*1e-3*pow(10, pif/10))}
VIF ifa ifb SIN(0 {aif} 1.25G)

* mode and drive for the output name
.csparam mode_high={mode_high}
.csparam pif={pif}

.control
set wr_singlescale
set wr_vecnames

* IF source, output and every npn13G2 collector and emitter of the extracted core
set probes = ( v(rfout) v(ifa) v(ifb)
+ v(xdut.outn) v(xdut.outp) v(xdut.qbn) v(xdut.qbp) v(xdut.vbgm)
+ v(xdut.xcore.gcn) v(xdut.xcore.gcp) v(xdut.xcore.tbias)
+ v(xdut.xcore.xbias_cb) v(xdut.xcore.xbias_eb) v(xdut.xcore.xbias_er) v(xdut.xcore.xbias_erep) v(xdut.xcore.xbias_qa)
+ v(xdut.xcore.xbuffer_et) v(xdut.xcore.xbuffer_t)
+ v(xdut.xcore.xgm_e1a) v(xdut.xcore.xgm_e1b) v(xdut.xcore.xgm_e1c) v(xdut.xcore.xgm_e1d) v(xdut.xcore.xgm_e1e)
+ v(xdut.xcore.xgm_e1f) v(xdut.xcore.xgm_e1g) v(xdut.xcore.xgm_e1h) v(xdut.xcore.xgm_e1i) v(xdut.xcore.xgm_e1j)
+ v(xdut.xcore.xgm_e1k) v(xdut.xcore.xgm_e1l) v(xdut.xcore.xgm_e1m) v(xdut.xcore.xgm_e1n) v(xdut.xcore.xgm_e1o)
+ v(xdut.xcore.xgm_e1p) v(xdut.xcore.xgm_e1q) v(xdut.xcore.xgm_e1r) v(xdut.xcore.xgm_e1s) v(xdut.xcore.xgm_e1t)
+ v(xdut.xcore.xgm_e2a) v(xdut.xcore.xgm_e2b) v(xdut.xcore.xgm_e2c) v(xdut.xcore.xgm_e2d) v(xdut.xcore.xgm_e2e)
+ v(xdut.xcore.xgm_e2f) v(xdut.xcore.xgm_e2g) v(xdut.xcore.xgm_e2h) v(xdut.xcore.xgm_e2i) v(xdut.xcore.xgm_e2j)
+ v(xdut.xcore.xgm_e2k) v(xdut.xcore.xgm_e2l) v(xdut.xcore.xgm_e2m) v(xdut.xcore.xgm_e2n) v(xdut.xcore.xgm_e2o)
+ v(xdut.xcore.xgm_e2p) v(xdut.xcore.xgm_e2q) v(xdut.xcore.xgm_e2r) v(xdut.xcore.xgm_e2s) v(xdut.xcore.xgm_e2t) )
save $probes

* settling, then one IF period
tran 0.25p 1.6n 0 0.25p
wrdata compression_mode{$&mode_high}_{$&pif}.txt $probes
.endc

.end
