* Trim DAC bias, shared by the I and Q DACs

* One bias serves both DACs: their cascode gates and unit sources take only gate voltages from
* it, and one unit reference gives both channels the same full scale.
.subckt trim_bias vcb vcl vref kgate vcc gnd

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

.ends trim_bias
