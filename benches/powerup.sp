* powerup: supply ramp with IREF present, absent and 1 us late, every V_CE logged

.include fixture.spice
.param vdd=2.6 plo=-300 ramp=1 iref_amps=0 iref_on=1 iref_delay=0

* silent IF source
VIF ifa ifb 0

* the bench reference ramps with the supply, comes 1 us late, or never
IREFBENCH 0 iref PWL(0 0 {iref_delay+1n} 0 {iref_delay+100n} {100u*iref_on})

.control
set wr_singlescale
set wr_vecnames

* every npn13G2 collector and emitter
set nodes = ( v(vcc) i(vcc) v(xdut.outp) v(xdut.outn) v(xdut.qbp) v(xdut.qbn) v(xdut.vbgm) v(xdut.xcore.gcp) v(xdut.xcore.gcn) v(xdut.xcore.xgm.ep) v(xdut.xcore.xgm.en) v(xdut.xcore.xbuffer.t) v(xdut.xcore.xbuffer.et) v(xdut.xcore.tbias) v(xdut.xcore.xbias.qa) v(xdut.xcore.xbias.pt) v(xdut.xcore.xbias.eb) v(xdut.xcore.xbias.er) v(xdut.xcore.xbias.erep) )

* IREF with the supply, absent, and late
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
  tran 1n 2.5u
  set name = powerup_case{$case}.txt
  wrdata $name $nodes
  destroy all
end
.endc

.end
