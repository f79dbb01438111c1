* LO buffer

.subckt lo_buffer qbp qbn lip lin tbias kgate vcc gnd

* limiting pair
XQ1 qbn lip t gnd npn13G2 Nx=4  $ 12 mA/um2 at 3 mA, 24 mA/um2 switched, fT 284 to 333 GHz (device tables)
XQ2 qbp lin t gnd npn13G2 Nx=4

* loads set the quad base level
XRL1 vcc qbn gnd rsil w=5u l=79.4u  $ 113 ohm, 0.34 V drop at 3 mA, 5 um for the contacts at up to 3.6 mA
XRL2 vcc qbp gnd rsil w=5u l=79.4u
XRSH qbp qbn gnd rsil w=0.5u l=50u  $ 700 ohm, DC neutral, sets the quad drive; narrow, so that little substrate capacitance loads the bases

* PTAT tail
XQT1 t tbias et gnd npn13G2 Nx=10  $ 20 units at the 4.8 mA/um2 of the reference (device tables)
XQT2 t tbias et gnd npn13G2 Nx=10
XRET et gnd gnd rsil w=10u l=22.57u  $ 16.7 ohm, 20 x below the reference emitter resistor, 10 um for 7 mA

* keep-alive sink, so the pair's emitters sit one V_BE below VBLO before the tail starts
XMKT t kgate gnd gnd sg13_hv_nmos w=20u l=1u ng=2  $ 2 x the 100 uA reference diode

.ends lo_buffer
