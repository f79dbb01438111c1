* gm pair

.subckt gm_pair cp cn bp bn mode kgate gnd

* degenerated common-emitter pair
* Each side is five Nx 2 devices, because the kit draws area mismatch per instance (10 %)
* and averaging five cuts the LO leakage from the pair's current offset by 7 dB.
XQ1A cp bp ep gnd npn13G2 Nx=2  $ 8 and 16 mA/um2 by mode, fT 246 and 306 GHz (device tables)
XQ1B cp bp ep gnd npn13G2 Nx=2
XQ1C cp bp ep gnd npn13G2 Nx=2
XQ1D cp bp ep gnd npn13G2 Nx=2
XQ1E cp bp ep gnd npn13G2 Nx=2
XQ2A cn bn en gnd npn13G2 Nx=2
XQ2B cn bn en gnd npn13G2 Nx=2
XQ2C cn bn en gnd npn13G2 Nx=2
XQ2D cn bn en gnd npn13G2 Nx=2
XQ2E cn bn en gnd npn13G2 Nx=2
XRE1 ep x gnd rsil w=6u l=1.29u  $ 3 ohm, with re sets G at 8.5 to 11 ohm
XRE2 en x gnd rsil w=6u l=1.29u

* shared emitter node, about 0.12 V in both modes
XRCM x gnd gnd rsil w=4u l=5.57u  $ 12 ohm at 10 mA
XRHL x xs gnd rsil w=4u l=4.57u  $ 10 ohm, with the switch halves the shared resistor
XMSW xs mode gnd gnd sg13_hv_nmos w=200u l=0.45u ng=20  $ about 2 ohm on at 2.2 V gate drive

* keep-alive sinks
XMK1 cp kgate gnd gnd sg13_hv_nmos w=50u l=1u ng=5  $ 5 x the 100 uA reference diode
XMK2 cn kgate gnd gnd sg13_hv_nmos w=50u l=1u ng=5

.ends gm_pair
