* if_response: conversion gain against IF on a 50 MHz grid, both modes

.include ../cells/upmixer_core.spice
.include fixture.spice
.param vdd=2.4 ptone=-40 band=1
.param atone={sqrt(800*1e-3*pow(10, ptone/10))}

* IF multitone in series, fixed phases to keep the crest low
VIF1 ifa ifs1 SIN(0 {atone*band} 0.1G 0 0 0)
VIF2 ifs1 ifs2 SIN(0 {atone*band} 0.2G 0 0 37)
VIF3 ifs2 ifs3 SIN(0 {atone*band} 0.3G 0 0 148)
VIF4 ifs3 ifs4 SIN(0 {atone*band} 0.45G 0 0 333)
VIF5 ifs4 ifs5 SIN(0 {atone*band} 0.6G 0 0 232)
VIF6 ifs5 ifs6 SIN(0 {atone*band} 0.75G 0 0 205)
VIF7 ifs6 ifs7 SIN(0 {atone*band} 0.9G 0 0 252)
VIF8 ifs7 ifs8 SIN(0 {atone*band} 1G 0 0 13)
VIF9 ifs8 ifs9 SIN(0 {atone*band} 1.1G 0 0 208)
VIF10 ifs9 ifs10 SIN(0 {atone*band} 1.15G 0 0 117)
VIF11 ifs10 ifs11 SIN(0 {atone*band} 1.2G 0 0 100)
VIF12 ifs11 ifs12 SIN(0 {atone*band} 1.25G 0 0 157)
VIF13 ifs12 ifs13 SIN(0 {atone*band} 2.5G 0 0 288)

* 3.75 GHz alone, because the third harmonic of 1.25 GHz lands on it
VIF14 ifs13 ifb SIN(0 {atone*(1-band)} 3.75G)

.save v(rfout) v(ifa) v(ifb)

.control
set wr_singlescale
set wr_vecnames

* run each mode
foreach mode 0 1
  alterparam mode_high=$mode
  alterparam band=1
  reset
  tran 0.25p 22.4n 0 0.25p
  set name = if_band_mode{$mode}.txt
  wrdata $name v(rfout) v(ifa) v(ifb)
  destroy all
  alterparam band=0
  reset
  tran 0.25p 4n 0 0.25p
  set name = if_3g75_mode{$mode}.txt
  wrdata $name v(rfout) v(ifa) v(ifb)
  destroy all
end
.endc

.end
