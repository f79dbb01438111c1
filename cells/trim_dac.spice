* Trim DAC

.subckt trim_dac cp cn t0 t1 t2 t3 t4 t5 t6 t7 kgate vddd vcc gnd

* bias mirror from the IREF diode
XMB1 pb kgate gnd gnd sg13_hv_nmos w=7.5u l=1u ng=1  $ 75 uA, ten units of bias current
XPB1 pb pb vcc vcc sg13_hv_pmos w=25u l=1u ng=10  $ 7.5 uA a finger
XPB2 vcb pb vcc vcc sg13_hv_pmos w=10u l=1u ng=4  $ 30 uA into the cascode gate stack
XPB3 vcl pb vcc vcc sg13_hv_pmos w=5u l=1u ng=2  $ 15 uA into the LV cascode gate stack
XPB4 vcr pb vcc vcc sg13_hv_pmos w=10u l=1u ng=4  $ 30 uA into the reference cascode gate stack

* hv cascode gate
* The gate is one replica V_GS of the output cascode at full scale over a replica of the unit
* source, so the cascode sources stay near the unit reference level at full scale at every corner.
* It sits near 1.9 V, because an hv cascode small enough for the quad emitter nodes needs 1.4 to
* 1.6 V of V_GS at 1.9 mA.
XMV1 vcb vcb vm gnd sg13_hv_nmos w=0.33u l=0.45u ng=1  $ 1.4 x the output cascode's full-scale density
XMV2 vm vm gnd gnd sg13_lv_nmos w=12u l=4u ng=4  $ four unit sources
XCV vcb gnd cap_cmim w=10u l=10u  $ 0.15 pF

* LV cascode gate
XML1 vcl vcl vl gnd sg13_lv_nmos w=4u l=0.5u ng=2  $ two unit cascodes at unit density
XRL vl gnd gnd rppd w=0.5u l=38u  $ 20 kohm, holds every unit source at 0.3 V drain voltage

* reference cascode gate
* XMR2 holds the drain of the IREF copy at the diode's own voltage, because its gate is one V_GS
* at its own density over a diode at the IREF diode's density. At VCC 2.2 V the stack runs short
* of headroom and the copy's drain sits about 0.1 V low, which costs 0.5 % of full scale.
XK2 vcr vcr k1 gnd sg13_hv_nmos w=30u l=1u ng=3  $ 1 uA/um, as XMR2
XK1 k1 k1 gnd gnd sg13_hv_nmos w=3u l=1u ng=1  $ 10 uA/um, as the IREF diode

* unit reference, 70 uA into eight unit sources
XMR1 r1 kgate gnd gnd sg13_hv_nmos w=9.94u l=1u ng=1  $ copy of the IREF diode, 0.6 % narrow against the systematic gain of the mirror
XMR2 pr vcr r1 gnd sg13_hv_nmos w=100u l=1u ng=10  $ 1 uA/um
XPR1 pr pr vcc vcc sg13_hv_pmos w=150u l=2u ng=15  $ 2 um long against the drain voltage difference of the mirror
XPR2 vref pr vcc vcc sg13_hv_pmos w=105u l=2u ng=10  $ 0.7 of the copy, 8.75 uA a unit, so one axis at full scale reaches 18.8 dB below the LO port at the slow corner
XMRC vref vcl rd gnd sg13_lv_nmos w=16u l=0.5u ng=8  $ eight unit cascodes
XMRD rd vref gnd gnd sg13_lv_nmos w=24u l=4u ng=8  $ eight unit sources

* output cascodes, the only devices on the quad emitter nodes
XCP cp vcb xp gnd sg13_hv_nmos w=30u l=0.45u ng=2  $ narrowest that carries 1.9 mA at -40 C with its gate under 2 V
XCN cn vcb xn gnd sg13_hv_nmos w=30u l=0.45u ng=2

* bit 0, 1 unit
XIP0 b0n t0 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1  $ bits buffered twice, so both switch gates swing rail to rail on VDDD
XIN0 b0n t0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XJP0 b0 b0n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XJN0 b0 b0n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XU0 u0 vref gnd gnd sg13_lv_nmos w=3u l=4u ng=1  $ 3 um by 4 um a unit, 0.9 % current mismatch at 7.5 uA (kit mismatch model)
XC0 s0 vcl u0 gnd sg13_lv_nmos w=2u l=0.5u ng=1  $ LV cascode, keeps the unit drain off the switch node
XSP0 xp b0 s0 gnd sg13_lv_nmos w=2u l=0.13u ng=1  $ switch pair, 2 um a unit
XSN0 xn b0n s0 gnd sg13_lv_nmos w=2u l=0.13u ng=1

* bit 1, 2 units
XIP1 b1n t1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XIN1 b1n t1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XJP1 b1 b1n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XJN1 b1 b1n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XU1 u1 vref gnd gnd sg13_lv_nmos w=6u l=4u ng=2
XC1 s1 vcl u1 gnd sg13_lv_nmos w=4u l=0.5u ng=2
XSP1 xp b1 s1 gnd sg13_lv_nmos w=4u l=0.13u ng=2
XSN1 xn b1n s1 gnd sg13_lv_nmos w=4u l=0.13u ng=2

* bit 2, 4 units
XIP2 b2n t2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XIN2 b2n t2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XJP2 b2 b2n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XJN2 b2 b2n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XU2 u2 vref gnd gnd sg13_lv_nmos w=12u l=4u ng=4
XC2 s2 vcl u2 gnd sg13_lv_nmos w=8u l=0.5u ng=4
XSP2 xp b2 s2 gnd sg13_lv_nmos w=8u l=0.13u ng=4
XSN2 xn b2n s2 gnd sg13_lv_nmos w=8u l=0.13u ng=4

* bit 3, 8 units
XIP3 b3n t3 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XIN3 b3n t3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XJP3 b3 b3n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XJN3 b3 b3n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XU3 u3 vref gnd gnd sg13_lv_nmos w=24u l=4u ng=8
XC3 s3 vcl u3 gnd sg13_lv_nmos w=16u l=0.5u ng=8
XSP3 xp b3 s3 gnd sg13_lv_nmos w=16u l=0.13u ng=8
XSN3 xn b3n s3 gnd sg13_lv_nmos w=16u l=0.13u ng=8

* bit 4, 16 units
XIP4 b4n t4 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XIN4 b4n t4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XJP4 b4 b4n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XJN4 b4 b4n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XU4 u4 vref gnd gnd sg13_lv_nmos w=48u l=4u ng=16
XC4 s4 vcl u4 gnd sg13_lv_nmos w=32u l=0.5u ng=16
XSP4 xp b4 s4 gnd sg13_lv_nmos w=32u l=0.13u ng=16
XSN4 xn b4n s4 gnd sg13_lv_nmos w=32u l=0.13u ng=16

* thermometer decoder of t7 t6 t5, complements first
XD1P1 d1a t7 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1  $ NOR3, code 32 and up
XD1P2 d1b t6 d1a vddd sg13_lv_pmos w=3u l=0.13u ng=1
XD1P3 h1n t5 d1b vddd sg13_lv_pmos w=3u l=0.13u ng=1
XD1N1 h1n t7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XD1N2 h1n t6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XD1N3 h1n t5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XD2P1 d2a t7 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1  $ NOR2, 64 and up
XD2P2 h2n t6 d2a vddd sg13_lv_pmos w=2u l=0.13u ng=1
XD2N1 h2n t7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XD2N2 h2n t6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XD3N1 h3n t7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1  $ AOI21, 96 and up
XD3N2 h3n t6 d3a gnd sg13_lv_nmos w=1u l=0.13u ng=1
XD3N3 d3a t5 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XD3P1 d3b t7 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
XD3P2 h3n t6 d3b vddd sg13_lv_pmos w=2u l=0.13u ng=1
XD3P3 h3n t5 d3b vddd sg13_lv_pmos w=2u l=0.13u ng=1
XD4P1 h4n t7 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1  $ inverter, 128 and up
XD4N1 h4n t7 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XD5N1 h5n t7 d5a gnd sg13_lv_nmos w=1u l=0.13u ng=1  $ OAI21, 160 and up
XD5N2 d5a t6 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XD5N3 d5a t5 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XD5P1 h5n t7 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XD5P2 h5n t6 d5b vddd sg13_lv_pmos w=2u l=0.13u ng=1
XD5P3 d5b t5 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
XD6N1 h6n t7 d6a gnd sg13_lv_nmos w=1u l=0.13u ng=1  $ NAND2, 192 and up
XD6N2 d6a t6 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
XD6P1 h6n t7 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XD6P2 h6n t6 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XD7N1 h7n t7 d7a gnd sg13_lv_nmos w=1.5u l=0.13u ng=1  $ NAND3, 224 and up
XD7N2 d7a t6 d7b gnd sg13_lv_nmos w=1.5u l=0.13u ng=1
XD7N3 d7b t5 gnd gnd sg13_lv_nmos w=1.5u l=0.13u ng=1
XD7P1 h7n t7 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XD7P2 h7n t6 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XD7P3 h7n t5 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1

* segment 1, 32 units
XHP1 h1 h1n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XHN1 h1 h1n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XUS1 us1 vref gnd gnd sg13_lv_nmos w=96u l=4u ng=32  $ a segment is one instance on its own nets, so it draws its own mismatch
XCS1 ss1 vcl us1 gnd sg13_lv_nmos w=64u l=0.5u ng=32
XSPS1 xp h1 ss1 gnd sg13_lv_nmos w=64u l=0.13u ng=32
XSNS1 xn h1n ss1 gnd sg13_lv_nmos w=64u l=0.13u ng=32

* segment 2, 32 units
XHP2 h2 h2n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XHN2 h2 h2n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XUS2 us2 vref gnd gnd sg13_lv_nmos w=96u l=4u ng=32
XCS2 ss2 vcl us2 gnd sg13_lv_nmos w=64u l=0.5u ng=32
XSPS2 xp h2 ss2 gnd sg13_lv_nmos w=64u l=0.13u ng=32
XSNS2 xn h2n ss2 gnd sg13_lv_nmos w=64u l=0.13u ng=32

* segment 3, 32 units
XHP3 h3 h3n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XHN3 h3 h3n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XUS3 us3 vref gnd gnd sg13_lv_nmos w=96u l=4u ng=32
XCS3 ss3 vcl us3 gnd sg13_lv_nmos w=64u l=0.5u ng=32
XSPS3 xp h3 ss3 gnd sg13_lv_nmos w=64u l=0.13u ng=32
XSNS3 xn h3n ss3 gnd sg13_lv_nmos w=64u l=0.13u ng=32

* segment 4, 32 units
XHP4 h4 h4n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XHN4 h4 h4n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XUS4 us4 vref gnd gnd sg13_lv_nmos w=96u l=4u ng=32
XCS4 ss4 vcl us4 gnd sg13_lv_nmos w=64u l=0.5u ng=32
XSPS4 xp h4 ss4 gnd sg13_lv_nmos w=64u l=0.13u ng=32
XSNS4 xn h4n ss4 gnd sg13_lv_nmos w=64u l=0.13u ng=32

* segment 5, 32 units
XHP5 h5 h5n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XHN5 h5 h5n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XUS5 us5 vref gnd gnd sg13_lv_nmos w=96u l=4u ng=32
XCS5 ss5 vcl us5 gnd sg13_lv_nmos w=64u l=0.5u ng=32
XSPS5 xp h5 ss5 gnd sg13_lv_nmos w=64u l=0.13u ng=32
XSNS5 xn h5n ss5 gnd sg13_lv_nmos w=64u l=0.13u ng=32

* segment 6, 32 units
XHP6 h6 h6n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XHN6 h6 h6n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XUS6 us6 vref gnd gnd sg13_lv_nmos w=96u l=4u ng=32
XCS6 ss6 vcl us6 gnd sg13_lv_nmos w=64u l=0.5u ng=32
XSPS6 xp h6 ss6 gnd sg13_lv_nmos w=64u l=0.13u ng=32
XSNS6 xn h6n ss6 gnd sg13_lv_nmos w=64u l=0.13u ng=32

* segment 7, 32 units
XHP7 h7 h7n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
XHN7 h7 h7n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
XUS7 us7 vref gnd gnd sg13_lv_nmos w=96u l=4u ng=32
XCS7 ss7 vcl us7 gnd sg13_lv_nmos w=64u l=0.5u ng=32
XSPS7 xp h7 ss7 gnd sg13_lv_nmos w=64u l=0.13u ng=32
XSNS7 xn h7n ss7 gnd sg13_lv_nmos w=64u l=0.13u ng=32

.ends trim_dac
