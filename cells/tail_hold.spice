* I/Q LO tail hold

* The I/Q core's VBLO sits 0.5 V below VCC and falls only as IREF flows, so a tail released with
* the bias block's switch at 30 % of IREF conducts while its V_CE is still above 1.6 V. This hold
* releases the tail bases about 200 ns after the bias block's.
.subckt tail_hold tbias iref vcc gnd

* reference detector, as the bias block's
XRPU vcc nref gnd rhigh w=0.5u l=28u  $ 80 kohm, 30 uA against the 100 uA mirror
XMND nref iref gnd gnd sg13_hv_nmos w=10u l=1u ng=1

* delayed release
XRD nref nhold gnd rhigh w=0.5u l=36u  $ 100 kohm
XCD nhold gnd cap_cmim w=20u l=20u  $ 0.6 pF
XMS tbias nhold gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1  $ as the bias block's tail switch

.ends tail_hold
