* I/Q up-converter

.include if_network.spice
.include lo_network.spice
.include lo_tank.spice
.include lo_tank_ct.spice
.include out_balun_iq.spice

.subckt upmixer_iq ifip ifin ifqp ifqn lop lon rfout iref mode vcc gnd
+ ti0 ti0n ti1 ti1n ti2 ti2n ti3 ti3n ti4 ti4n ti5 ti5n tis1 tis1n tis2 tis2n tis3 tis3n
+ tq0 tq0n tq1 tq1n tq2 tq2n tq3 tq3n tq4 tq4n tq5 tq5n tqs1 tqs1n tqs2 tqs2n tqs3 tqs3n

Xifi ifip ifin bip bin vbgm gnd if_network
Xifq ifqp ifqn bqp bqn vbgm gnd if_network
Xlo lop lon lip lin vblo gnd lo_network
Xtankb bop bon bct lo_tank_ct inductance=89p  $ resonates the buffer collectors and the split input, most quad drive at the slow corner
Xtanki ilp iln lo_tank inductance=37.5p  $ resonates the quad bases, wiring and C2 at 90 GHz
Xtankq qlp qln lo_tank inductance=37.5p  $ as Xtanki, so both pairs see equal loads
Xbalun outp outn vcc rfout gnd out_balun_iq
Xcore vcc gnd iref mode bip bin bqp bqn vbgm lip lin vblo bop bon bct ilp iln qlp qln outp outn
+ ti0 ti0n ti1 ti1n ti2 ti2n ti3 ti3n ti4 ti4n ti5 ti5n tis1 tis1n tis2 tis2n tis3 tis3n
+ tq0 tq0n tq1 tq1n tq2 tq2n tq3 tq3n tq4 tq4n tq5 tq5n tqs1 tqs1n tqs2 tqs2n tqs3 tqs3n iq_core

* estimated loads of the wires from the core's edge to the lumped networks
Xw1 ilp gnd cparasitic c=6f
Xw2 iln gnd cparasitic c=6f
Xw3 qlp gnd cparasitic c=6f
Xw4 qln gnd cparasitic c=6f
Xw5 outp gnd cparasitic c=8f
Xw6 outn gnd cparasitic c=8f
Xw7 bip gnd cparasitic c=10f
Xw8 bin gnd cparasitic c=10f
Xw9 bqp gnd cparasitic c=10f
Xw10 bqn gnd cparasitic c=10f
Xw11 lip gnd cparasitic c=5f
Xw12 lin gnd cparasitic c=5f
Xw13 bop gnd cparasitic c=6f
Xw14 bon gnd cparasitic c=6f

.ends upmixer_iq
