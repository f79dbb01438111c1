* Mixer core

.include gm_pair.spice
.include quad.spice
.include lo_buffer.spice
.include bias.spice

.subckt upmixer_core vcc gnd iref mode bgp bgn vbgm lip lin vblo qbp qbn outp outn

Xgm gcp gcn bgp bgn mode iref gnd gm_pair
Xquad outp outn qbp qbn gcp gcn gnd quad
Xbuffer qbp qbn lip lin tbias iref vcc gnd lo_buffer
Xbias iref mode vbgm vblo tbias vcc gnd bias

.ends upmixer_core
