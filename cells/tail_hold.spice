* I/Q LO tail and gm hold

* The I/Q core's VBLO sits 0.5 V below VCC and falls only as IREF flows, so a tail released with
* the bias block's switch at 30 % of IREF conducts while its V_CE is still above 1.6 V. This hold
* releases the tail bases about 200 ns after the bias block's, and the gm bases after the tail.
.subckt tail_hold tbias vbgm iref vcc gnd

* reference detector, as the bias block's
XRPU vcc nref gnd rhigh w=0.5u l=28u  $ 80 kohm, 30 uA against the 100 uA mirror
XMND nref iref gnd gnd sg13_hv_nmos w=10u l=1u ng=1

* delayed release of the tail
XRD nref nhold gnd rhigh w=0.5u l=36u  $ 100 kohm
XCD nhold gnd cap_cmim w=20u l=20u  $ 0.6 pF
XMS tbias nhold gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1  $ as the bias block's tail switch

* gm bases released after the tail
* The bias block releases the gm bases on its own delay, which at 2.6 V with wcs passives came
* before this tail's release, so the gm pairs conducted under quads whose bases had not yet
* dropped. A second delay in the same resistor and capacitor follows the tail's, so the order
* holds at every corner.
XRDG nhold ngm gnd rhigh w=0.5u l=136u  $ 400 kohm
XCDG ngm gnd cap_cmim w=20u l=20u  $ 0.6 pF
XMSG vbgm ngm gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1  $ as the bias block's gm switch

.ends tail_hold
