* Up-conversion mixer

.include if_network.spice
.include lo_network.spice
.include lo_tank.spice
.include out_balun.spice

.subckt upmixer ifp ifn lop lon rfout iref mode vcc gnd

Xif ifp ifn bgp bgn vbgm gnd if_network
Xlo lop lon lip lin vblo gnd lo_network
Xtank qbp qbn lo_tank inductance=37p  $ tuned with the drawn quad bases for the most drive at the wcs corners
Xbalun outp outn vcc rfout gnd out_balun
Xcore vcc gnd iref mode bgp bgn vbgm lip lin vblo qbp qbn outp outn upmixer_core

* estimated loads of the wires from the core's edge to the lumped networks
Xw3 qbp gnd cparasitic c=6f
Xw4 qbn gnd cparasitic c=6f
Xw5 outp gnd cparasitic c=6f
Xw6 outn gnd cparasitic c=6f
Xw7 bgp gnd cparasitic c=10f
Xw8 bgn gnd cparasitic c=10f
Xw9 lip gnd cparasitic c=5f
Xw10 lin gnd cparasitic c=5f

.ends upmixer
