* Mixer core

.include gm_pair.spice
.include quad.spice
.include lo_buffer.spice
.include bias.spice

.subckt upmixer_core vcc gnd iref mode bgp bgn vbgm lip lin vblo qbp qbn outp outn

Xgm gcp gcn bgp bgn mode iref gnd gm_pair
Xquad outp outn qbp qbn gcp gcn gnd quad
Xbuffer qbp qbn lip lin tbias vcc gnd lo_buffer
Xbias iref mode vbgm vblo tbias vcc gnd bias

* estimated wire loads
Xw1 gcp gnd cparasitic c=8f
Xw2 gcn gnd cparasitic c=8f
Xw3 qbp gnd cparasitic c=6f
Xw4 qbn gnd cparasitic c=6f
Xw5 outp gnd cparasitic c=6f
Xw6 outn gnd cparasitic c=6f
Xw7 bgp gnd cparasitic c=10f
Xw8 bgn gnd cparasitic c=10f
Xw9 lip gnd cparasitic c=5f
Xw10 lin gnd cparasitic c=5f

.ends upmixer_core
