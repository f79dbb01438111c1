* Bias block

.subckt bias iref mode vbgm vblo tbias vcc gnd

* reference diode
XMR iref iref gnd gnd sg13_hv_nmos w=10u l=1u ng=1  $ 100 uA from the pin
XMRPD mode gnd gnd rhigh w=0.5u l=36u  $ 100 kohm pull-down, an open pin selects low power
XMN1 pd1 iref gnd gnd sg13_hv_nmos w=10u l=1u ng=1
XMP1 pd1 pd1 vcc vcc sg13_hv_pmos w=20u l=1u ng=2

* PTAT current from a dVBE (Widlar) leg
XMP2 vcg pd1 vcc vcc sg13_hv_pmos w=20u l=1u ng=2  $ 100 uA into the unit diode
XMCD vcg vcg qa gnd sg13_hv_nmos w=20u l=0.45u ng=2  $ cascode gate, one V_GS over the unit diode
XQA qa qa gnd gnd npn13G2 Nx=1  $ 1.6 mA/um2, V_BE 0.79 V (device tables)
XQB cb qa eb gnd npn13G2 Nx=8  $ area ratio 8, dVBE 54 mV at 27 C, 0.2 mA/um2 (device tables)
XRP eb gnd gnd rsil w=1u l=75.6u  $ 538 ohm, 100 uA at 27 C
XMC pt vcg cb gnd sg13_hv_nmos w=20u l=0.45u ng=2  $ holds the PTAT collector near V_BE while the mirror starts
XMP3 pt pt vcc vcc sg13_hv_pmos w=20u l=1u ng=2

* LO buffer tail reference, same rsil as the loads
XMP4 tbias pt vcc vcc sg13_hv_pmos w=60u l=1u ng=6  $ 3 x the PTAT current
XQR tbias tbias er gnd npn13G2 Nx=1  $ 4.8 mA/um2 at 0.3 mA, the tail density (device tables)
XRER er gnd gnd rsil w=1u l=46.3u  $ 333 ohm
XCTB tbias gnd cap_cmim w=20u l=20u

* LO buffer base level
XMN2 vblo iref gnd gnd sg13_hv_nmos w=50u l=1u ng=5  $ 0.5 mA
XRVB1 vcc vb1 gnd rsil w=1u l=98.4u  $ two halves of 1.37 kohm, 0.7 V drop at 0.5 mA, 1 um for the contacts
XRVB2 vb1 vblo gnd rsil w=1u l=98.4u
XCVB vblo vcc cap_cmim w=30u l=30u

* gm replica, base current doubled by MODE
XMN3 pd2 iref gnd gnd sg13_hv_nmos w=10u l=1u ng=1
XMN4 pd2s iref gnd gnd sg13_hv_nmos w=10u l=1u ng=1
XMN5 pd2 mode pd2s gnd sg13_hv_nmos w=10u l=0.45u ng=1
XMP5 pd2 pd2 vcc vcc sg13_hv_pmos w=20u l=1u ng=2
XMP6 vbgm pd2 vcc vcc sg13_hv_pmos w=55u l=1u ng=5  $ 0.275 mA, of which the pair's base current takes a tenth
XQREP vbgm vbgm erep gnd npn13G2 Nx=1  $ one of the forty gm devices, 4 and 8 mA/um2 by mode (device tables)
XRER1 erep xr gnd rsil w=1u l=7.36u  $ 60 ohm, one gm device's emitter resistor
XRCMR xr gnd gnd rsil w=1u l=67.8u  $ 479 ohm, 40 x the shared resistor
XRHLR xr xrs gnd rsil w=1u l=57.7u  $ 409 ohm, 40 x the high-linearity leg
XMSWR xrs mode gnd gnd sg13_hv_nmos w=5u l=0.45u ng=1  $ 1/40 of the gm mode switch
XRBG vbgm gnd gnd rhigh w=0.5u l=18u  $ 50 kohm, pulls the gm bases down without IREF
XCBG vbgm gnd cap_cmim w=30u l=30u

* hold the bases under high collectors low until IREF is above about 30 %
XRPU vcc nref gnd rhigh w=0.5u l=28u  $ 80 kohm, 30 uA against the 100 uA mirror
XMND nref iref gnd gnd sg13_hv_nmos w=10u l=1u ng=1
XMS1 vbgm ngm gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1  $ gm bases, through the IF network's 50 ohm

* release the gm bases about 200 ns later, so the quad bases have dropped before the gm pair conducts
XRD nref ngm gnd rhigh w=0.5u l=68u  $ 200 kohm
XCD ngm gnd cap_cmim w=20u l=20u  $ 0.6 pF
XMS2 tbias nref gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1  $ LO buffer tail bases
XMS3 qa nref gnd gnd sg13_hv_nmos w=10u l=0.45u ng=1  $ PTAT device base

.ends bias
