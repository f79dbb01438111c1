* iq_powerup: I/Q power-up in each order of VCC, VDDD and IREF, and the trim DACs' LV voltages

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* The fixture is found on the project's source path.
.include benches/fixture_iq.spice

.param plo=-300 ramp=1 iref_amps=0
.param iref_on=1 iref_delay=0 vcc_delay=0 stop=1u

* The runner writes each run's case and mode into case.spice in the run's folder.
.include case.spice
.csparam vcc_delay={vcc_delay}
.csparam stop={stop}

.option noopiter

* silent IF sources
VIFI ifia ifib 0
VIFQ ifqa ifqb 0

* bench reference, ramped like the supplies, late or absent
IREFBENCH 0 iref PWL(0 {100u*iref_on*(1-ramp)} {iref_delay+1n} {100u*iref_on*(1-ramp)} {iref_delay+100n} {100u*iref_on})

.control
set wr_singlescale
set wr_vecnames

* Probes. The ports of iq_core and the lumped networks around it keep their names in the
* extraction, and so do the single gm, bias and replica devices and the DAC cascodes. The
* inner nets (xgmi.e1a, xbuffer.t, xbias.qa, xdaci.xp, xdacbias.vm and the like) come out
* flattened (xgmi_e1a), and the quad switches merge into renamed devices, so those probes
* must follow the extraction.
set supplies = ( v(vcc) i(vcc) v(vddd) )
set bipolar = ( v(xdut.bop) v(xdut.bon) v(xdut.outp) v(xdut.outn) v(xdut.vbgm)
+ v(xdut.xcore.gip) v(xdut.xcore.gin) v(xdut.xcore.gqp) v(xdut.xcore.gqn) v(xdut.xcore.tbias)
+ v(xdut.xcore.xgmi.e1a) v(xdut.xcore.xgmi.e2a) v(xdut.xcore.xgmq.e1a) v(xdut.xcore.xgmq.e2a)
+ v(xdut.xcore.xbuffer.t) v(xdut.xcore.xbuffer.et)
+ v(xdut.xcore.xbias.qa) v(xdut.xcore.xbias.cb) v(xdut.xcore.xbias.eb) v(xdut.xcore.xbias.er)
+ v(xdut.xcore.xbias.erep) v(xdut.xcore.xreplica.erep) )
set collectors = ( @q.xdut.xcore.xgmi.xq1a.qnpn13g2[ic] @q.xdut.xcore.xgmi.xq2a.qnpn13g2[ic]
+ @q.xdut.xcore.xgmq.xq1a.qnpn13g2[ic] @q.xdut.xcore.xgmq.xq2a.qnpn13g2[ic]
+ @q.xdut.xcore.xquadi.xq1a.qnpn13g2[ic] @q.xdut.xcore.xquadi.xq2a.qnpn13g2[ic]
+ @q.xdut.xcore.xquadi.xq3a.qnpn13g2[ic] @q.xdut.xcore.xquadi.xq4a.qnpn13g2[ic]
+ @q.xdut.xcore.xquadq.xq1a.qnpn13g2[ic] @q.xdut.xcore.xquadq.xq2a.qnpn13g2[ic]
+ @q.xdut.xcore.xquadq.xq3a.qnpn13g2[ic] @q.xdut.xcore.xquadq.xq4a.qnpn13g2[ic]
+ @q.xdut.xcore.xbias.xqa.qnpn13g2[ic] @q.xdut.xcore.xbias.xqb.qnpn13g2[ic]
+ @q.xdut.xcore.xbias.xqr.qnpn13g2[ic] @q.xdut.xcore.xbias.xqrep.qnpn13g2[ic]
+ @q.xdut.xcore.xreplica.xqrep.qnpn13g2[ic] i(l.xdut.xtankb.la) i(l.xdut.xtankb.lb) )
set dac = ( @n.xdut.xcore.xdaci.xcp.nsg13_hv_nmos[ids] @n.xdut.xcore.xdaci.xcn.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xdacq.xcp.nsg13_hv_nmos[ids] @n.xdut.xcore.xdacq.xcn.nsg13_hv_nmos[ids]
+ v(xdut.xcore.vcb) v(xdut.xcore.vcl) v(xdut.xcore.vref)
+ v(xdut.xcore.xdacbias.vm) v(xdut.xcore.xdacbias.vl) v(xdut.xcore.xdacbias.rd)
+ v(xdut.xcore.xdaci.xp) v(xdut.xcore.xdaci.xn)
+ v(xdut.xcore.xdaci.s0) v(xdut.xcore.xdaci.s1) v(xdut.xcore.xdaci.s2) v(xdut.xcore.xdaci.s3)
+ v(xdut.xcore.xdaci.s4) v(xdut.xcore.xdaci.s5) v(xdut.xcore.xdaci.ss1) v(xdut.xcore.xdaci.ss2)
+ v(xdut.xcore.xdaci.ss3) v(xdut.xcore.xdaci.u0) v(xdut.xcore.xdaci.u1) v(xdut.xcore.xdaci.u2)
+ v(xdut.xcore.xdaci.u3) v(xdut.xcore.xdaci.u4) v(xdut.xcore.xdaci.u5) v(xdut.xcore.xdaci.us1)
+ v(xdut.xcore.xdaci.us2) v(xdut.xcore.xdaci.us3)
+ v(xdut.xcore.xdacq.xp) v(xdut.xcore.xdacq.xn)
+ v(xdut.xcore.xdacq.s0) v(xdut.xcore.xdacq.s1) v(xdut.xcore.xdacq.s2) v(xdut.xcore.xdacq.s3)
+ v(xdut.xcore.xdacq.s4) v(xdut.xcore.xdacq.s5) v(xdut.xcore.xdacq.ss1) v(xdut.xcore.xdacq.ss2)
+ v(xdut.xcore.xdacq.ss3) v(xdut.xcore.xdacq.u0) v(xdut.xcore.xdacq.u1) v(xdut.xcore.xdacq.u2)
+ v(xdut.xcore.xdacq.u3) v(xdut.xcore.xdacq.u4) v(xdut.xcore.xdacq.u5) v(xdut.xcore.xdacq.us1)
+ v(xdut.xcore.xdacq.us2) v(xdut.xcore.xdacq.us3) )
set lines = ( v(ti0) v(ti0n) v(ti1) v(ti1n) v(ti2) v(ti2n) v(ti3) v(ti3n) v(ti4) v(ti4n) v(ti5) v(ti5n)
+ v(tis1) v(tis1n) v(tis2) v(tis2n) v(tis3) v(tis3n)
+ v(tq0) v(tq0n) v(tq1) v(tq1n) v(tq2) v(tq2n) v(tq3) v(tq3n) v(tq4) v(tq4n) v(tq5) v(tq5n)
+ v(tqs1) v(tqs1n) v(tqs2) v(tqs2n) v(tqs3) v(tqs3n) )
save $supplies $bipolar $collectors $dac $lines

* delay VCC and MODE, which the fixture ramps from zero at once
alter @vcc[td] = $&vcc_delay
alter @vmode[td] = $&vcc_delay

tran 1n $&stop
wrdata powerup.txt $supplies $bipolar $collectors $dac $lines
.endc

.end
