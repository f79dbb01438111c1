* gm pair

.subckt gm_pair cp cn bp bn mode kgate gnd

* degenerated common-emitter pair
* Each side is ten Nx 1 devices, because the kit draws area mismatch per instance (10 %)
* and averaging ten cuts the LO leakage from the pair's current offset by 10 dB.
* Each device has its own emitter resistor, 30 ohm, so each carries 0.5 or 1 mA by mode.
XQ1A cp bp e1a gnd npn13G2 Nx=1  $ 8 and 16 mA/um2 by mode, fT 246 and 306 GHz (device tables)
XQ1B cp bp e1b gnd npn13G2 Nx=1
XQ1C cp bp e1c gnd npn13G2 Nx=1
XQ1D cp bp e1d gnd npn13G2 Nx=1
XQ1E cp bp e1e gnd npn13G2 Nx=1
XQ1F cp bp e1f gnd npn13G2 Nx=1
XQ1G cp bp e1g gnd npn13G2 Nx=1
XQ1H cp bp e1h gnd npn13G2 Nx=1
XQ1I cp bp e1i gnd npn13G2 Nx=1
XQ1J cp bp e1j gnd npn13G2 Nx=1
XRE1A e1a x gnd rsil w=2u l=7.32u  $ 30 ohm, 1 mA at most: 2 um wide for the rsil contacts (design notes)
XRE1B e1b x gnd rsil w=2u l=7.32u
XRE1C e1c x gnd rsil w=2u l=7.32u
XRE1D e1d x gnd rsil w=2u l=7.32u
XRE1E e1e x gnd rsil w=2u l=7.32u
XRE1F e1f x gnd rsil w=2u l=7.32u
XRE1G e1g x gnd rsil w=2u l=7.32u
XRE1H e1h x gnd rsil w=2u l=7.32u
XRE1I e1i x gnd rsil w=2u l=7.32u
XRE1J e1j x gnd rsil w=2u l=7.32u
XQ2A cn bn e2a gnd npn13G2 Nx=1  $ 8 and 16 mA/um2 by mode, fT 246 and 306 GHz (device tables)
XQ2B cn bn e2b gnd npn13G2 Nx=1
XQ2C cn bn e2c gnd npn13G2 Nx=1
XQ2D cn bn e2d gnd npn13G2 Nx=1
XQ2E cn bn e2e gnd npn13G2 Nx=1
XQ2F cn bn e2f gnd npn13G2 Nx=1
XQ2G cn bn e2g gnd npn13G2 Nx=1
XQ2H cn bn e2h gnd npn13G2 Nx=1
XQ2I cn bn e2i gnd npn13G2 Nx=1
XQ2J cn bn e2j gnd npn13G2 Nx=1
XRE2A e2a x gnd rsil w=2u l=7.32u  $ 30 ohm, 1 mA at most: 2 um wide for the rsil contacts (design notes)
XRE2B e2b x gnd rsil w=2u l=7.32u
XRE2C e2c x gnd rsil w=2u l=7.32u
XRE2D e2d x gnd rsil w=2u l=7.32u
XRE2E e2e x gnd rsil w=2u l=7.32u
XRE2F e2f x gnd rsil w=2u l=7.32u
XRE2G e2g x gnd rsil w=2u l=7.32u
XRE2H e2h x gnd rsil w=2u l=7.32u
XRE2I e2i x gnd rsil w=2u l=7.32u
XRE2J e2j x gnd rsil w=2u l=7.32u

* shared emitter node, about 0.12 V in both modes
XRCM x gnd gnd rsil w=20u l=33u  $ 12 ohm, 10 mA (low power) to 12.3 mA (high linearity): 20 um for the contacts
XRHL x xs gnd rsil w=12u l=16.2u  $ 10 ohm, 7.7 mA with the switch on: 12 um for the contacts
XMSW xs mode gnd gnd sg13_hv_nmos w=200u l=0.45u ng=20  $ about 9 ohm on at 2.2 V gate drive

* keep-alive sinks
XMK1 cp kgate gnd gnd sg13_hv_nmos w=50u l=1u ng=5  $ 5 x the 100 uA reference diode
XMK2 cn kgate gnd gnd sg13_hv_nmos w=50u l=1u ng=5

.ends gm_pair
