* Second gm replica for the I/Q pair

.subckt gm_replica vbgm iref mode vcc gnd

* The one VBGM feeds both channels' gm pairs, so a second replica with its own feed sits
* beside the bias block's, and the base current stays a tenth of the feed as in the single mixer.

* feed, doubled by MODE
XMN3 pd iref gnd gnd sg13_hv_nmos w=10u l=1u ng=1
XMN4 pds iref gnd gnd sg13_hv_nmos w=10u l=1u ng=1
XMN5 pd mode pds gnd sg13_hv_nmos w=10u l=0.45u ng=1
XMP5 pd pd vcc vcc sg13_hv_pmos w=20u l=1u ng=2
XMP6 vbgm pd vcc vcc sg13_hv_pmos w=40u l=1u ng=4  $ 0.2 mA, so each gm pair runs 14 % below the single mixer's current

* replica of one gm device
XQREP vbgm vbgm erep gnd npn13G2 Nx=1  $ 4 and 8 mA/um2 by mode (device tables)
XRER1 erep xr gnd rsil w=1u l=7.36u  $ 60 ohm, one gm device's emitter resistor
XRCMR xr gnd gnd rsil w=1u l=67.8u  $ 479 ohm, 40 x the shared resistor
XRHLR xr xrs gnd rsil w=1u l=57.7u  $ 409 ohm, 40 x the high-linearity leg
XMSWR xrs mode gnd gnd sg13_hv_nmos w=5u l=0.45u ng=1  $ 1/40 of the gm mode switch

.ends gm_replica
