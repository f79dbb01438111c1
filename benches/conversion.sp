* conversion: 1.25 GHz IF to the 91.25 GHz upper sideband, both modes

.include ../cells/upmixer_core.spice
.include fixture.spice
.param vdd=2.4 pif=-30
.param aif={sqrt(800*1e-3*pow(10, pif/10))}

* IF tone, EMF for pif available
VIF ifa ifb SIN(0 {aif} 1.25G)

* a control-section save is lost at reset, so the vectors are saved by card
.save v(rfout) v(ifa) v(ifb) v(vcc) v(xdut.qbp) v(xdut.qbn) i(vcc) @q.xdut.xcore.xbuffer_xq1.qnpn13g2[ic] @q.xdut.xcore.xbuffer_xq2.qnpn13g2[ic]

.control
set wr_singlescale
set wr_vecnames

* run each mode
foreach mode 0 1
  alterparam mode_high=$mode
  reset
  tran 0.25p 2.4n 0 0.25p
  set name = conversion_mode{$mode}.txt
  wrdata $name v(rfout) v(ifa) v(ifb) v(vcc) v(xdut.qbp) v(xdut.qbn) i(vcc) @q.xdut.xcore.xbuffer_xq1.qnpn13g2[ic] @q.xdut.xcore.xbuffer_xq2.qnpn13g2[ic]
  destroy all
end

* ngspice's run time for the CPU-minutes record
rusage totalcputime
.endc

.end
