* Up-conversion mixer

.include upmixer_core.spice
.include if_network.spice
.include lo_network.spice
.include lo_tank.spice
.include out_balun.spice

.subckt upmixer ifp ifn lop lon rfout iref mode vcc gnd

Xif ifp ifn bgp bgn vbgm gnd if_network
Xlo lop lon lip lin vblo gnd lo_network
Xtank qbp qbn lo_tank
Xbalun outp outn vcc rfout gnd out_balun
Xcore vcc gnd iref mode bgp bgn vbgm lip lin vblo qbp qbn outp outn upmixer_core

.ends upmixer
