* Trim DAC

* vcb, vcl and vref come from trim_bias
.subckt trim_dac cp cn b0 b0n b1 b1n b2 b2n b3 b3n b4 b4n b5 b5n h1 h1n h2 h2n h3 h3n
+ vcb vcl vref gnd

* output cascodes, the only devices on the quad emitter nodes
XCP cp vcb xp gnd sg13_hv_nmos w=30u l=0.45u ng=2  $ narrowest that carries 1.9 mA at -40 C with its gate under 2 V
XCN cn vcb xn gnd sg13_hv_nmos w=30u l=0.45u ng=2

* keepers, one unit a side
* A side with every unit steered away would float up under its cascode to about 1.36 V at the
* fast corner, past the LV rating across its off switches. One unit a side stays on and holds it
* near 1.1 V, and it adds the same current to both emitter nodes.
XKP xp vref gnd gnd sg13_lv_nmos w=3u l=4u ng=1
XKN xn vref gnd gnd sg13_lv_nmos w=3u l=4u ng=1

* The code splits as two thermometer bits and six binary bits: three segments of 64 units and
* binary units of 1 to 32, 255 units in all. Every device here is evaluated at every time point of
* the RF benches, so the DAC holds no logic: the trim register drives each bit and segment as a
* true and a complement line, straight onto the switch gates.

* bit 0, 1 unit
XU0 u0 vref gnd gnd sg13_lv_nmos w=3u l=4u ng=1  $ 3 um by 4 um a unit, about 0.9 % current mismatch (kit mismatch model at 7.5 uA)
XC0 s0 vcl u0 gnd sg13_lv_nmos w=2u l=0.5u ng=1  $ LV cascode, keeps the unit drain off the switch node
XSP0 xp b0 s0 gnd sg13_lv_nmos w=2u l=0.13u ng=1  $ switch pair, 2 um a unit
XSN0 xn b0n s0 gnd sg13_lv_nmos w=2u l=0.13u ng=1

* bit 1, 2 units
XU1 u1 vref gnd gnd sg13_lv_nmos w=6u l=4u ng=2
XC1 s1 vcl u1 gnd sg13_lv_nmos w=4u l=0.5u ng=2
XSP1 xp b1 s1 gnd sg13_lv_nmos w=4u l=0.13u ng=2
XSN1 xn b1n s1 gnd sg13_lv_nmos w=4u l=0.13u ng=2

* bit 2, 4 units
XU2 u2 vref gnd gnd sg13_lv_nmos w=12u l=4u ng=4
XC2 s2 vcl u2 gnd sg13_lv_nmos w=8u l=0.5u ng=4
XSP2 xp b2 s2 gnd sg13_lv_nmos w=8u l=0.13u ng=4
XSN2 xn b2n s2 gnd sg13_lv_nmos w=8u l=0.13u ng=4

* bit 3, 8 units
XU3 u3 vref gnd gnd sg13_lv_nmos w=24u l=4u ng=8
XC3 s3 vcl u3 gnd sg13_lv_nmos w=16u l=0.5u ng=8
XSP3 xp b3 s3 gnd sg13_lv_nmos w=16u l=0.13u ng=8
XSN3 xn b3n s3 gnd sg13_lv_nmos w=16u l=0.13u ng=8

* bit 4, 16 units
XU4 u4 vref gnd gnd sg13_lv_nmos w=48u l=4u ng=16
XC4 s4 vcl u4 gnd sg13_lv_nmos w=32u l=0.5u ng=16
XSP4 xp b4 s4 gnd sg13_lv_nmos w=32u l=0.13u ng=16
XSN4 xn b4n s4 gnd sg13_lv_nmos w=32u l=0.13u ng=16

* bit 5, 32 units
XU5 u5 vref gnd gnd sg13_lv_nmos w=96u l=4u ng=32
XC5 s5 vcl u5 gnd sg13_lv_nmos w=64u l=0.5u ng=32
XSP5 xp b5 s5 gnd sg13_lv_nmos w=64u l=0.13u ng=32
XSN5 xn b5n s5 gnd sg13_lv_nmos w=64u l=0.13u ng=32

* segment 1, 64 units
XUS1 us1 vref gnd gnd sg13_lv_nmos w=192u l=4u ng=64  $ a segment is one instance on its own nets, so it draws its own mismatch
XCS1 ss1 vcl us1 gnd sg13_lv_nmos w=128u l=0.5u ng=64
XSPS1 xp h1 ss1 gnd sg13_lv_nmos w=128u l=0.13u ng=64
XSNS1 xn h1n ss1 gnd sg13_lv_nmos w=128u l=0.13u ng=64

* segment 2, 64 units
XUS2 us2 vref gnd gnd sg13_lv_nmos w=192u l=4u ng=64
XCS2 ss2 vcl us2 gnd sg13_lv_nmos w=128u l=0.5u ng=64
XSPS2 xp h2 ss2 gnd sg13_lv_nmos w=128u l=0.13u ng=64
XSNS2 xn h2n ss2 gnd sg13_lv_nmos w=128u l=0.13u ng=64

* segment 3, 64 units
XUS3 us3 vref gnd gnd sg13_lv_nmos w=192u l=4u ng=64
XCS3 ss3 vcl us3 gnd sg13_lv_nmos w=128u l=0.5u ng=64
XSPS3 xp h3 ss3 gnd sg13_lv_nmos w=128u l=0.13u ng=64
XSNS3 xn h3n ss3 gnd sg13_lv_nmos w=128u l=0.13u ng=64

.ends trim_dac
