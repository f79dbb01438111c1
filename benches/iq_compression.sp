* iq_compression: I/Q drive step in one mode at one trim code, with the V_CE of every npn13G2

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include fixture_iq.spice

* run parameters
* This line must follow the fixture, whose sources set their own ti and tq, because the last
* definition of a parameter is the one that holds.
.param mode_high=0 pif=-30 ti=128 tq=128 stop=1.6n
.csparam stop={stop}

* straight to gmin stepping
.option noopiter

* IF tones in quadrature with Q leading I, EMF for pif available at each port
.param aif={sqrt(800*1e-3*pow(10, pif/10))}
VIFI ifia ifib SIN(0 {aif} 1.25G 0 0 0)
VIFQ ifqa ifqb SIN(0 {aif} 1.25G 0 0 90)

* output, IF source, and the collector and emitter of every npn13G2
.save v(rfout) v(ifia) v(ifib) v(xdut.bon) v(xdut.bop) v(xdut.outn) v(xdut.outp) v(xdut.vbgm)
+ v(xdut.xcore.gin) v(xdut.xcore.gip) v(xdut.xcore.gqn) v(xdut.xcore.gqp) v(xdut.xcore.tbias)
+ v(xdut.xcore.xbias.cb) v(xdut.xcore.xbias.eb) v(xdut.xcore.xbias.er) v(xdut.xcore.xbias.erep) v(xdut.xcore.xbias.qa)
+ v(xdut.xcore.xbuffer.et) v(xdut.xcore.xbuffer.t)
+ v(xdut.xcore.xgmi.e1a) v(xdut.xcore.xgmi.e2a) v(xdut.xcore.xgmq.e1a) v(xdut.xcore.xgmq.e2a) v(xdut.xcore.xreplica.erep)

.control
set wr_singlescale
set wr_vecnames
tran 0.25p $&stop 0 0.25p
wrdata compression.txt v(rfout) v(ifia) v(ifib) v(xdut.bon) v(xdut.bop) v(xdut.outn) v(xdut.outp) v(xdut.vbgm)
+ v(xdut.xcore.gin) v(xdut.xcore.gip) v(xdut.xcore.gqn) v(xdut.xcore.gqp) v(xdut.xcore.tbias)
+ v(xdut.xcore.xbias.cb) v(xdut.xcore.xbias.eb) v(xdut.xcore.xbias.er) v(xdut.xcore.xbias.erep) v(xdut.xcore.xbias.qa)
+ v(xdut.xcore.xbuffer.et) v(xdut.xcore.xbuffer.t)
+ v(xdut.xcore.xgmi.e1a) v(xdut.xcore.xgmi.e2a) v(xdut.xcore.xgmq.e1a) v(xdut.xcore.xgmq.e2a) v(xdut.xcore.xreplica.erep)
.endc

.end
