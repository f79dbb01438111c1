* gm pair

.subckt gm_pair cp cn bp bn mode kgate gnd

* degenerated common-emitter pair
* Each side is twenty Nx 1 devices with their own emitter resistors, because the kit draws
* area mismatch per instance (10 %) and the pair's current offset, commuted by the quad, is
* the main LO leak. Twenty draws a side hold it 30 dB below the LO in the worst sample.
XQ1A cp bp e1a gnd npn13G2 Nx=1  $ 4 and 8 mA/um2 by mode (device tables)
XQ1B cp bp e1b gnd npn13G2 Nx=1
XQ1C cp bp e1c gnd npn13G2 Nx=1
XQ1D cp bp e1d gnd npn13G2 Nx=1
XQ1E cp bp e1e gnd npn13G2 Nx=1
XQ1F cp bp e1f gnd npn13G2 Nx=1
XQ1G cp bp e1g gnd npn13G2 Nx=1
XQ1H cp bp e1h gnd npn13G2 Nx=1
XQ1I cp bp e1i gnd npn13G2 Nx=1
XQ1J cp bp e1j gnd npn13G2 Nx=1
XQ1K cp bp e1k gnd npn13G2 Nx=1
XQ1L cp bp e1l gnd npn13G2 Nx=1
XQ1M cp bp e1m gnd npn13G2 Nx=1
XQ1N cp bp e1n gnd npn13G2 Nx=1
XQ1O cp bp e1o gnd npn13G2 Nx=1
XQ1P cp bp e1p gnd npn13G2 Nx=1
XQ1Q cp bp e1q gnd npn13G2 Nx=1
XQ1R cp bp e1r gnd npn13G2 Nx=1
XQ1S cp bp e1s gnd npn13G2 Nx=1
XQ1T cp bp e1t gnd npn13G2 Nx=1
XRE1A e1a x gnd rsil w=1u l=7.36u  $ 60 ohm, 0.5 mA at most, so 1 um carries it on the rsil contacts
XRE1B e1b x gnd rsil w=1u l=7.36u
XRE1C e1c x gnd rsil w=1u l=7.36u
XRE1D e1d x gnd rsil w=1u l=7.36u
XRE1E e1e x gnd rsil w=1u l=7.36u
XRE1F e1f x gnd rsil w=1u l=7.36u
XRE1G e1g x gnd rsil w=1u l=7.36u
XRE1H e1h x gnd rsil w=1u l=7.36u
XRE1I e1i x gnd rsil w=1u l=7.36u
XRE1J e1j x gnd rsil w=1u l=7.36u
XRE1K e1k x gnd rsil w=1u l=7.36u
XRE1L e1l x gnd rsil w=1u l=7.36u
XRE1M e1m x gnd rsil w=1u l=7.36u
XRE1N e1n x gnd rsil w=1u l=7.36u
XRE1O e1o x gnd rsil w=1u l=7.36u
XRE1P e1p x gnd rsil w=1u l=7.36u
XRE1Q e1q x gnd rsil w=1u l=7.36u
XRE1R e1r x gnd rsil w=1u l=7.36u
XRE1S e1s x gnd rsil w=1u l=7.36u
XRE1T e1t x gnd rsil w=1u l=7.36u
XQ2A cn bn e2a gnd npn13G2 Nx=1  $ 4 and 8 mA/um2 by mode (device tables)
XQ2B cn bn e2b gnd npn13G2 Nx=1
XQ2C cn bn e2c gnd npn13G2 Nx=1
XQ2D cn bn e2d gnd npn13G2 Nx=1
XQ2E cn bn e2e gnd npn13G2 Nx=1
XQ2F cn bn e2f gnd npn13G2 Nx=1
XQ2G cn bn e2g gnd npn13G2 Nx=1
XQ2H cn bn e2h gnd npn13G2 Nx=1
XQ2I cn bn e2i gnd npn13G2 Nx=1
XQ2J cn bn e2j gnd npn13G2 Nx=1
XQ2K cn bn e2k gnd npn13G2 Nx=1
XQ2L cn bn e2l gnd npn13G2 Nx=1
XQ2M cn bn e2m gnd npn13G2 Nx=1
XQ2N cn bn e2n gnd npn13G2 Nx=1
XQ2O cn bn e2o gnd npn13G2 Nx=1
XQ2P cn bn e2p gnd npn13G2 Nx=1
XQ2Q cn bn e2q gnd npn13G2 Nx=1
XQ2R cn bn e2r gnd npn13G2 Nx=1
XQ2S cn bn e2s gnd npn13G2 Nx=1
XQ2T cn bn e2t gnd npn13G2 Nx=1
XRE2A e2a x gnd rsil w=1u l=7.36u  $ 60 ohm, 0.5 mA at most, so 1 um carries it on the rsil contacts
XRE2B e2b x gnd rsil w=1u l=7.36u
XRE2C e2c x gnd rsil w=1u l=7.36u
XRE2D e2d x gnd rsil w=1u l=7.36u
XRE2E e2e x gnd rsil w=1u l=7.36u
XRE2F e2f x gnd rsil w=1u l=7.36u
XRE2G e2g x gnd rsil w=1u l=7.36u
XRE2H e2h x gnd rsil w=1u l=7.36u
XRE2I e2i x gnd rsil w=1u l=7.36u
XRE2J e2j x gnd rsil w=1u l=7.36u
XRE2K e2k x gnd rsil w=1u l=7.36u
XRE2L e2l x gnd rsil w=1u l=7.36u
XRE2M e2m x gnd rsil w=1u l=7.36u
XRE2N e2n x gnd rsil w=1u l=7.36u
XRE2O e2o x gnd rsil w=1u l=7.36u
XRE2P e2p x gnd rsil w=1u l=7.36u
XRE2Q e2q x gnd rsil w=1u l=7.36u
XRE2R e2r x gnd rsil w=1u l=7.36u
XRE2S e2s x gnd rsil w=1u l=7.36u
XRE2T e2t x gnd rsil w=1u l=7.36u

* shared emitter node, about 0.12 V in both modes
XRCM x gnd gnd rsil w=20u l=33u  $ 12 ohm, 10 mA (low power) to 12.3 mA (high linearity), 20 um for the contacts
XRHL x xs gnd rsil w=12u l=16.2u  $ 10 ohm, 7.7 mA with the switch on, 12 um for the contacts
XMSW xs mode gnd gnd sg13_hv_nmos w=200u l=0.45u ng=20  $ about 9 ohm on at 2.2 V gate drive

* keep-alive sinks
XMK1 cp kgate gnd gnd sg13_hv_nmos w=50u l=1u ng=5  $ 5 x the 100 uA reference diode
XMK2 cn kgate gnd gnd sg13_hv_nmos w=50u l=1u ng=5

.ends gm_pair
