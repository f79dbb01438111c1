* compression: stepped IF drive past input P1dB, both modes, with every V_CE

.include fixture.spice
.param vdd=2.4 pif=-30
.param aif={sqrt(800*1e-3*pow(10, pif/10))}

* IF tone, EMF for pif available
VIF ifa ifb SIN(0 {aif} 1.25G)

.control
set wr_singlescale
set wr_vecnames
* every npn13G2 collector and emitter
set nodes = ( v(rfout) v(ifa) v(ifb) v(xdut.outp) v(xdut.outn) v(xdut.qbp) v(xdut.qbn) v(xdut.vbgm) v(xdut.xcore.gcp) v(xdut.xcore.gcn) v(xdut.xcore.xgm.ep) v(xdut.xcore.xgm.en) v(xdut.xcore.xbuffer.t) v(xdut.xcore.xbuffer.et) v(xdut.xcore.tbias) v(xdut.xcore.xbias.qa) v(xdut.xcore.xbias.pt) v(xdut.xcore.xbias.eb) v(xdut.xcore.xbias.er) v(xdut.xcore.xbias.erep) )

* step the drive, low-power mode
alterparam mode_high=0
foreach level -30 -25 -20 -16 -13 -11 -10 -9 -8 -7 -6 -5 -4 -3
  alterparam pif=$level
  reset
  tran 0.25p 4n 0 0.25p
  set name = compression_mode0_{$level}.txt
  wrdata $name $nodes
  destroy all
end

* step the drive, high-linearity mode
alterparam mode_high=1
foreach level -30 -25 -20 -14 -10 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2
  alterparam pif=$level
  reset
  tran 0.25p 4n 0 0.25p
  set name = compression_mode1_{$level}.txt
  wrdata $name $nodes
  destroy all
end
.endc

.end
