* LO buffer for the I/Q pair

.subckt lo_buffer_iq qbp qbn ct lip lin tbias kgate vcc gnd

* limiting pair, twice the single buffer
XQ1A qbn lip t gnd npn13G2 Nx=4  $ 12 mA/um2 at 6 mA a side, as the single buffer (device tables)
XQ1B qbn lip t gnd npn13G2 Nx=4
XQ2A qbp lin t gnd npn13G2 Nx=4
XQ2B qbp lin t gnd npn13G2 Nx=4

* common load at the tank's centre tap
* The outputs take their DC through the centre-tapped tank, so the whole signal current
* drives the split and the quad base level stays 0.35 V below VCC as in the single mixer.
XRL vcc ct gnd rsil w=20u l=79.4u  $ 28 ohm, 0.34 V drop at 12 mA, 20 um for the contacts at up to 14 mA

* PTAT tail
XQT1 t tbias et gnd npn13G2 Nx=10  $ 40 units at the 4.8 mA/um2 of the reference (device tables)
XQT2 t tbias et gnd npn13G2 Nx=10
XQT3 t tbias et gnd npn13G2 Nx=10
XQT4 t tbias et gnd npn13G2 Nx=10
XRET et gnd gnd rsil w=20u l=22.57u  $ 8.3 ohm, 40 x below the reference emitter resistor, 20 um for 14 mA

* keep-alive sink, so the pair's emitters sit one V_BE below VBLO before the tail starts
XMKT t kgate gnd gnd sg13_hv_nmos w=40u l=1u ng=4  $ 4 x the 100 uA reference diode

.ends lo_buffer_iq
