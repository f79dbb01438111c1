* Trim DAC

* vcb, vcl and vref come from trim_bias
.subckt trim_dac cp cn t0 t1 t2 t3 t4 t5 t6 t7 vcb vcl vref vddd gnd

* output cascodes, the only devices on the quad emitter nodes
XCP cp vcb xp gnd sg13_hv_nmos w=30u l=0.45u ng=2  $ narrowest that carries 1.9 mA at -40 C with its gate under 2 V
XCN cn vcb xn gnd sg13_hv_nmos w=30u l=0.45u ng=2

* The code splits as two thermometer bits and six binary bits: three segments of 64 units and
* binary units of 1 to 32, 255 units in all. Every device here is evaluated at every time point of
* the RF benches, so the DAC keeps few instances: a bit's switch pair takes the pin and one
* inverter, and a three-segment decoder needs two gates.

* bit 0, 1 unit
XIP0 b0n t0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1  $ one inverter a bit: the pin drives one switch gate, its complement the other
XIN0 b0n t0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XU0 u0 vref gnd gnd sg13_lv_nmos w=3u l=4u ng=1  $ 3 um by 4 um a unit, about 0.9 % current mismatch (kit mismatch model at 7.5 uA)
XC0 s0 vcl u0 gnd sg13_lv_nmos w=2u l=0.5u ng=1  $ LV cascode, keeps the unit drain off the switch node
XSP0 xp t0 s0 gnd sg13_lv_nmos w=2u l=0.13u ng=1  $ switch pair, 2 um a unit
XSN0 xn b0n s0 gnd sg13_lv_nmos w=2u l=0.13u ng=1

* bit 1, 2 units
XIP1 b1n t1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XIN1 b1n t1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XU1 u1 vref gnd gnd sg13_lv_nmos w=6u l=4u ng=2
XC1 s1 vcl u1 gnd sg13_lv_nmos w=4u l=0.5u ng=2
XSP1 xp t1 s1 gnd sg13_lv_nmos w=4u l=0.13u ng=2
XSN1 xn b1n s1 gnd sg13_lv_nmos w=4u l=0.13u ng=2

* bit 2, 4 units
XIP2 b2n t2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XIN2 b2n t2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XU2 u2 vref gnd gnd sg13_lv_nmos w=12u l=4u ng=4
XC2 s2 vcl u2 gnd sg13_lv_nmos w=8u l=0.5u ng=4
XSP2 xp t2 s2 gnd sg13_lv_nmos w=8u l=0.13u ng=4
XSN2 xn b2n s2 gnd sg13_lv_nmos w=8u l=0.13u ng=4

* bit 3, 8 units
XIP3 b3n t3 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XIN3 b3n t3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3 u3 vref gnd gnd sg13_lv_nmos w=24u l=4u ng=8
XC3 s3 vcl u3 gnd sg13_lv_nmos w=16u l=0.5u ng=8
XSP3 xp t3 s3 gnd sg13_lv_nmos w=16u l=0.13u ng=8
XSN3 xn b3n s3 gnd sg13_lv_nmos w=16u l=0.13u ng=8

* bit 4, 16 units
XIP4 b4n t4 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XIN4 b4n t4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4 u4 vref gnd gnd sg13_lv_nmos w=48u l=4u ng=16
XC4 s4 vcl u4 gnd sg13_lv_nmos w=32u l=0.5u ng=16
XSP4 xp t4 s4 gnd sg13_lv_nmos w=32u l=0.13u ng=16
XSN4 xn b4n s4 gnd sg13_lv_nmos w=32u l=0.13u ng=16

* bit 5, 32 units
XIP5 b5n t5 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XIN5 b5n t5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XU5 u5 vref gnd gnd sg13_lv_nmos w=96u l=4u ng=32
XC5 s5 vcl u5 gnd sg13_lv_nmos w=64u l=0.5u ng=32
XSP5 xp t5 s5 gnd sg13_lv_nmos w=64u l=0.13u ng=32
XSN5 xn b5n s5 gnd sg13_lv_nmos w=64u l=0.13u ng=32

* thermometer decoder of t7 t6, complements first
XD1P1 d1a t7 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1  $ NOR2, code 64 and up
XD1P2 h1n t6 d1a vddd sg13_lv_pmos w=2u l=0.13u ng=1
XD1N1 h1n t7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XD1N2 h1n t6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XD2P1 h2n t7 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1  $ inverter, 128 and up; the pin t7 is the segment's other gate
XD2N1 h2n t7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XD3N1 h3n t7 d3a gnd sg13_lv_nmos w=1u l=0.13u ng=1  $ NAND2, 192 and up
XD3N2 d3a t6 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XD3P1 h3n t7 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XD3P2 h3n t6 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1

* segment 1, 64 units
XHP1 h1 h1n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XHN1 h1 h1n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XUS1 us1 vref gnd gnd sg13_lv_nmos w=192u l=4u ng=64  $ a segment is one instance on its own nets, so it draws its own mismatch
XCS1 ss1 vcl us1 gnd sg13_lv_nmos w=128u l=0.5u ng=64
XSPS1 xp h1 ss1 gnd sg13_lv_nmos w=128u l=0.13u ng=64
XSNS1 xn h1n ss1 gnd sg13_lv_nmos w=128u l=0.13u ng=64

* segment 2, 64 units
XUS2 us2 vref gnd gnd sg13_lv_nmos w=192u l=4u ng=64
XCS2 ss2 vcl us2 gnd sg13_lv_nmos w=128u l=0.5u ng=64
XSPS2 xp t7 ss2 gnd sg13_lv_nmos w=128u l=0.13u ng=64
XSNS2 xn h2n ss2 gnd sg13_lv_nmos w=128u l=0.13u ng=64

* segment 3, 64 units
XHP3 h3 h3n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XHN3 h3 h3n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XUS3 us3 vref gnd gnd sg13_lv_nmos w=192u l=4u ng=64
XCS3 ss3 vcl us3 gnd sg13_lv_nmos w=128u l=0.5u ng=64
XSPS3 xp h3 ss3 gnd sg13_lv_nmos w=128u l=0.13u ng=64
XSNS3 xn h3n ss3 gnd sg13_lv_nmos w=128u l=0.13u ng=64

.ends trim_dac
