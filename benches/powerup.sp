* powerup: supply ramped from zero with IREF present, absent or late, in one mode

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include fixture.spice
.param mode_high=0 plo=-300 ramp=1 iref_amps=0 iref_on=1 iref_delay=0

* silent IF source
VIF ifa ifb 0

* the bench reference ramps with the supply, comes 1 us late, or never
IREFBENCH 0 iref PWL(0 0 {iref_delay+1n} 0 {iref_delay+100n} {100u*iref_on})

.control
set wr_singlescale
set wr_vecnames

* supply, every npn13G2 collector and emitter, and the collector currents of the extracted core
set probes = ( v(vcc) i(vcc)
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
+ v(xdut.xcore.xgm_e2p) v(xdut.xcore.xgm_e2q) v(xdut.xcore.xgm_e2r) v(xdut.xcore.xgm_e2s) v(xdut.xcore.xgm_e2t)
+ @q.xdut.xcore.xbias_xqa.qnpn13g2[ic] @q.xdut.xcore.xbias_xqb.qnpn13g2[ic]
+ @q.xdut.xcore.xbias_xqr.qnpn13g2[ic] @q.xdut.xcore.xbias_xqrep.qnpn13g2[ic]
+ @q.xdut.xcore.xbuffer_xq1.qnpn13g2[ic] @q.xdut.xcore.xbuffer_xq2.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1a.qnpn13g2[ic] @q.xdut.xcore.xgm_xq1b.qnpn13g2[ic] @q.xdut.xcore.xgm_xq1c.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1d.qnpn13g2[ic] @q.xdut.xcore.xgm_xq1e.qnpn13g2[ic] @q.xdut.xcore.xgm_xq1f.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1g.qnpn13g2[ic] @q.xdut.xcore.xgm_xq1h.qnpn13g2[ic] @q.xdut.xcore.xgm_xq1i.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1j.qnpn13g2[ic] @q.xdut.xcore.xgm_xq1k.qnpn13g2[ic] @q.xdut.xcore.xgm_xq1l.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1m.qnpn13g2[ic] @q.xdut.xcore.xgm_xq1n.qnpn13g2[ic] @q.xdut.xcore.xgm_xq1o.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1p.qnpn13g2[ic] @q.xdut.xcore.xgm_xq1q.qnpn13g2[ic] @q.xdut.xcore.xgm_xq1r.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1s.qnpn13g2[ic] @q.xdut.xcore.xgm_xq1t.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2a.qnpn13g2[ic] @q.xdut.xcore.xgm_xq2b.qnpn13g2[ic] @q.xdut.xcore.xgm_xq2c.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2d.qnpn13g2[ic] @q.xdut.xcore.xgm_xq2e.qnpn13g2[ic] @q.xdut.xcore.xgm_xq2f.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2g.qnpn13g2[ic] @q.xdut.xcore.xgm_xq2h.qnpn13g2[ic] @q.xdut.xcore.xgm_xq2i.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2j.qnpn13g2[ic] @q.xdut.xcore.xgm_xq2k.qnpn13g2[ic] @q.xdut.xcore.xgm_xq2l.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2m.qnpn13g2[ic] @q.xdut.xcore.xgm_xq2n.qnpn13g2[ic] @q.xdut.xcore.xgm_xq2o.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2p.qnpn13g2[ic] @q.xdut.xcore.xgm_xq2q.qnpn13g2[ic] @q.xdut.xcore.xgm_xq2r.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2s.qnpn13g2[ic] @q.xdut.xcore.xgm_xq2t.qnpn13g2[ic] )

* IREF present, absent and late, one reset a case
* A save made before a reset is lost, so the probes are saved again after each one.
foreach case 0 1 2
  if $case = 0
    alterparam iref_on=1
    alterparam iref_delay=0
  end
  if $case = 1
    alterparam iref_on=0
    alterparam iref_delay=0
  end
  if $case = 2
    alterparam iref_on=1
    alterparam iref_delay=1u
  end
  reset
  save $probes
  tran 1n 2.5u
  wrdata powerup_case{$case}.txt $probes
  destroy all
end
.endc

.end
