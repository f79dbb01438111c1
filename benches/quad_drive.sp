* quad_drive: conversion gain against LO drive at the quad bases, both modes

.include ../cells/upmixer_core.spice
.include fixture.spice
.param vdd=2.4 pif=-30
.param aif={sqrt(800*1e-3*pow(10, pif/10))}

* IF tone, EMF for pif available
VIF ifa ifb SIN(0 {aif} 1.25G)

* a control-section save is lost at reset
.save v(rfout) v(ifa) v(ifb) v(xdut.qbp) v(xdut.qbn)

.control
set wr_singlescale
set wr_vecnames

* step the LO port power in each mode
foreach mode 0 1
  alterparam mode_high=$mode
  foreach level -9 -6 -3 0 3 6
    alterparam plo=$level
    reset
    tran 0.25p 2.4n 0 0.25p
    set name = quad_drive_mode{$mode}_{$level}.txt
    wrdata $name v(rfout) v(ifa) v(ifb) v(xdut.qbp) v(xdut.qbn)
    destroy all
  end
end

* ngspice's run time for the CPU-minutes record
rusage totalcputime
.endc

.end
