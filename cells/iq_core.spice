* I/Q mixer core

.include gm_pair.spice
.include quad_iq.spice
.include lo_buffer_iq.spice
.include quad_split.spice
.include trim_dac.spice
.include trim_bias.spice
.include bias.spice
.include gm_replica.spice
.include tail_hold.spice

.subckt iq_core vcc gnd iref mode bip bin bqp bqn vbgm lip lin vblo bop bon bct ilp iln qlp qln outp outn
+ ti0 ti0n ti1 ti1n ti2 ti2n ti3 ti3n ti4 ti4n ti5 ti5n tis1 tis1n tis2 tis2n tis3 tis3n
+ tq0 tq0n tq1 tq1n tq2 tq2n tq3 tq3n tq4 tq4n tq5 tq5n tqs1 tqs1n tqs2 tqs2n tqs3 tqs3n

* I channel
Xgmi gip gin bip bin mode iref gnd gm_pair
Xquadi outp outn ilp iln gip gin gnd quad_iq
Xdaci gip gin ti0 ti0n ti1 ti1n ti2 ti2n ti3 ti3n ti4 ti4n ti5 ti5n tis1 tis1n tis2 tis2n tis3 tis3n
+ vcb vcl vref gnd trim_dac

* Q channel
Xgmq gqp gqn bqp bqn mode iref gnd gm_pair
Xquadq outp outn qlp qln gqp gqn gnd quad_iq
Xdacq gqp gqn tq0 tq0n tq1 tq1n tq2 tq2n tq3 tq3n tq4 tq4n tq5 tq5n tqs1 tqs1n tqs2 tqs2n tqs3 tqs3n
+ vcb vcl vref gnd trim_dac

* trim DAC bias, from the IREF diode
Xdacbias vcb vcl vref iref vcc gnd trim_bias

* shared LO buffer and quadrature split
Xbuffer bop bon bct lip lin tbias iref vcc gnd lo_buffer_iq
Xsplit bop bon bct ilp iln qlp qln gnd quad_split

* bias, with a second gm replica for the second pair
* VBLO sits 0.2 V higher than in the single mixer, because the buffer's larger swing would
* otherwise take its V_CE past 1.6 V at the fast corner.
Xbias iref mode vbgm vblo tbias vcc gnd bias
XRVB vcc vblo gnd rsil w=0.5u l=265u  $ 3.7 kohm beside the bias block's 1.37 kohm, VBLO 0.5 V below VCC
Xreplica vbgm iref mode vcc gnd gm_replica
Xhold tbias vbgm iref vcc gnd tail_hold

* estimated wiring, from the drawn single core's extracted nets
Xw1 gip gnd cparasitic c=41f
Xw2 gin gnd cparasitic c=41f
Xw3 gqp gnd cparasitic c=41f
Xw4 gqn gnd cparasitic c=41f
Xw5 ilp gnd cparasitic c=24f
Xw6 iln gnd cparasitic c=24f
Xw7 qlp gnd cparasitic c=24f
Xw8 qln gnd cparasitic c=24f
Xw9 outp gnd cparasitic c=30f
Xw10 outn gnd cparasitic c=30f
Xw11 bop gnd cparasitic c=15f
Xw12 bon gnd cparasitic c=15f
Xw13 lip gnd cparasitic c=8f
Xw14 lin gnd cparasitic c=8f

.ends iq_core
