* mode_pin: gm current with MODE at 0 V, open and VCC

.include ../cells/upmixer_core.spice
.include fixture.spice
.param vdd=2.4 plo=-300

* silent IF source
VIF ifa ifb 0

* the forty gm devices, saved by card because reset drops a control-section save
.save @q.xdut.xcore.xgm_xq1a.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1b.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1c.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1d.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1e.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1f.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1g.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1h.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1i.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1j.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1k.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1l.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1m.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1n.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1o.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1p.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1q.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1r.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1s.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq1t.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2a.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2b.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2c.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2d.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2e.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2f.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2g.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2h.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2i.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2j.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2k.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2l.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2m.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2n.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2o.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2p.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2q.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2r.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2s.qnpn13g2[ic]
+ @q.xdut.xcore.xgm_xq2t.qnpn13g2[ic]

.control

* MODE at 0 V (case 0), open (1) and at VCC (2)
foreach case 0 1 2
  alterparam mode_high=0
  reset
  if $case = 1
    alter rmode r=1e12
  end
  if $case = 2
    alterparam mode_high=1
    reset
  end
  tran 0.1n 100n
  let gm = 0
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1a.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1b.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1c.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1d.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1e.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1f.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1g.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1h.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1i.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1j.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1k.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1l.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1m.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1n.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1o.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1p.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1q.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1r.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1s.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq1t.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2a.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2b.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2c.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2d.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2e.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2f.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2g.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2h.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2i.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2j.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2k.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2l.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2m.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2n.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2o.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2p.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2q.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2r.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2s.qnpn13g2[ic]
  let gm = gm + 1e3*@q.xdut.xcore.xgm_xq2t.qnpn13g2[ic]
  meas tran gm_case{$case}_ma avg gm from=80n to=100n
end

* ngspice's run time for the CPU-minutes record
rusage totalcputime
.endc

.end
