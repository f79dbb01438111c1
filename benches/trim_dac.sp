* trim_dac: both trim DACs at every code, read through the I/Q core's quads

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include cells/if_network.spice
.include cells/lo_network.spice
.include cells/lo_tank_ct.spice
.include cells/out_balun_iq.spice

* high-linearity mode and quad steering
* High-linearity mode leaves the DACs the least headroom, because its quads carry twice the
* current and their emitters sit about 30 mV lower than in low-power mode. A steering of 0.2 V,
* below the quads' LO drive, leaves the off side under 0.2 % of the current at 85 C.
.param mode_high=1 steer=0.2

* supplies and reference
VCC vcc 0 {vdd}
IREF 0 iref 100u
VMODE modes 0 {mode_high*vdd}
RMODE modes mode 1k

* silent IF sources, and the IF networks that bias the gm bases from VBGM
VIFI ifia ifib 0
RIFIA ifia ifip 50
RIFIB ifib ifin 50
VIFQ ifqa ifqb 0
RIFQA ifqa ifqp 50
RIFQB ifqb ifqn 50
Xifi ifip ifin bip bin vbgm 0 if_network
Xifq ifqp ifqn bqp bqn vbgm 0 if_network

* silent LO source, LO network and the buffer's centre-tapped tank
RLOP lop 0 50
RLON lon 0 50
Xlo lop lon lip lin vblo 0 lo_network
Xtankb bop bon bct lo_tank_ct inductance=89p

* quad steering in place of the quad tanks
* The bases of each quad are set apart around the split's own common mode, so that its plus
* bases conduct and each emitter's current reaches one output.
ESTI ilp ilm flipi 0 {steer/2}
ESTIN ilm iln flipi 0 {steer/2}
ESTQ qlp qlm flipq 0 {steer/2}
ESTQN qlm qln flipq 0 {steer/2}

* collectors through the balun's primary, with the currents measured
Xbalun balp baln vcc rfout 0 out_balun_iq
VOUTP balp outp 0
VOUTN baln outn 0
RLOAD rfout 0 50

* one sweep for the whole bench
* The sweep takes every I code with Q at code 0, then every Q code with I at code 255, then
* flips the steering of the I quad and of the Q quad in turn. One sweep needs one operating
* point from scratch; every later point starts from the solution before it.
VSWEEP sweep 0 0
BPOINTI pointi 0 V = min(v(sweep), 1464)
BPOINTQ pointq 0 V = max(0, min(v(sweep) - 1464, 1464))
BFLIPI flipi 0 V = 1 - 2*max(0, min((v(sweep) - 2928)/8, 1))
BFLIPQ flipq 0 V = 1 - 2*max(0, min((v(sweep) - 2936)/8, 1))

* trim register codes
* A point sets each channel's code position, and between two codes the lines ramp straight
* from one code's levels to the next, because whole-code steps send Newton's method astray at
* most codes. In each group of four codes the first three steps, which move bit 0 or bits 0
* and 1, take five points and the fourth takes eight. Point 1464 is code 255.
.func bit(code, place) {floor(code/pow(2, place)) - 2*floor(code/pow(2, place + 1))}
.func segment(code, number) {min(1, floor(code/(64*number)))}
.func position(point) {4*floor(point/23) + min(point - 23*floor(point/23), 15)/5 + max(point - 23*floor(point/23) - 15, 0)/8}
.func bitramp(x, place) {bit(floor(x), place) + (x - floor(x))*(bit(floor(x) + 1, place) - bit(floor(x), place))}
.func segmentramp(x, number) {segment(floor(x), number) + (x - floor(x))*(segment(floor(x) + 1, number) - segment(floor(x), number))}
BCODEI codei 0 V = position(v(pointi))
BCODEQ codeq 0 V = position(v(pointq))

* each line follows VDDD through 1 kohm, as from the register's output stage
VDDD vdddsrc 0 {vddd}
RDDD vdddsrc vddd 1
BTI0 tia0 0 V = v(vddd)*bitramp(v(codei), 0)
BTI0N tia0n 0 V = v(vddd)*(1 - bitramp(v(codei), 0))
BTI1 tia1 0 V = v(vddd)*bitramp(v(codei), 1)
BTI1N tia1n 0 V = v(vddd)*(1 - bitramp(v(codei), 1))
BTI2 tia2 0 V = v(vddd)*bitramp(v(codei), 2)
BTI2N tia2n 0 V = v(vddd)*(1 - bitramp(v(codei), 2))
BTI3 tia3 0 V = v(vddd)*bitramp(v(codei), 3)
BTI3N tia3n 0 V = v(vddd)*(1 - bitramp(v(codei), 3))
BTI4 tia4 0 V = v(vddd)*bitramp(v(codei), 4)
BTI4N tia4n 0 V = v(vddd)*(1 - bitramp(v(codei), 4))
BTI5 tia5 0 V = v(vddd)*bitramp(v(codei), 5)
BTI5N tia5n 0 V = v(vddd)*(1 - bitramp(v(codei), 5))
BTIS1 tias1 0 V = v(vddd)*segmentramp(v(codei), 1)
BTIS1N tias1n 0 V = v(vddd)*(1 - segmentramp(v(codei), 1))
BTIS2 tias2 0 V = v(vddd)*segmentramp(v(codei), 2)
BTIS2N tias2n 0 V = v(vddd)*(1 - segmentramp(v(codei), 2))
BTIS3 tias3 0 V = v(vddd)*segmentramp(v(codei), 3)
BTIS3N tias3n 0 V = v(vddd)*(1 - segmentramp(v(codei), 3))
BTQ0 tqa0 0 V = v(vddd)*bitramp(v(codeq), 0)
BTQ0N tqa0n 0 V = v(vddd)*(1 - bitramp(v(codeq), 0))
BTQ1 tqa1 0 V = v(vddd)*bitramp(v(codeq), 1)
BTQ1N tqa1n 0 V = v(vddd)*(1 - bitramp(v(codeq), 1))
BTQ2 tqa2 0 V = v(vddd)*bitramp(v(codeq), 2)
BTQ2N tqa2n 0 V = v(vddd)*(1 - bitramp(v(codeq), 2))
BTQ3 tqa3 0 V = v(vddd)*bitramp(v(codeq), 3)
BTQ3N tqa3n 0 V = v(vddd)*(1 - bitramp(v(codeq), 3))
BTQ4 tqa4 0 V = v(vddd)*bitramp(v(codeq), 4)
BTQ4N tqa4n 0 V = v(vddd)*(1 - bitramp(v(codeq), 4))
BTQ5 tqa5 0 V = v(vddd)*bitramp(v(codeq), 5)
BTQ5N tqa5n 0 V = v(vddd)*(1 - bitramp(v(codeq), 5))
BTQS1 tqas1 0 V = v(vddd)*segmentramp(v(codeq), 1)
BTQS1N tqas1n 0 V = v(vddd)*(1 - segmentramp(v(codeq), 1))
BTQS2 tqas2 0 V = v(vddd)*segmentramp(v(codeq), 2)
BTQS2N tqas2n 0 V = v(vddd)*(1 - segmentramp(v(codeq), 2))
BTQS3 tqas3 0 V = v(vddd)*segmentramp(v(codeq), 3)
BTQS3N tqas3n 0 V = v(vddd)*(1 - segmentramp(v(codeq), 3))
RTI0 tia0 ti0 1k
RTI0N tia0n ti0n 1k
RTI1 tia1 ti1 1k
RTI1N tia1n ti1n 1k
RTI2 tia2 ti2 1k
RTI2N tia2n ti2n 1k
RTI3 tia3 ti3 1k
RTI3N tia3n ti3n 1k
RTI4 tia4 ti4 1k
RTI4N tia4n ti4n 1k
RTI5 tia5 ti5 1k
RTI5N tia5n ti5n 1k
RTIS1 tias1 tis1 1k
RTIS1N tias1n tis1n 1k
RTIS2 tias2 tis2 1k
RTIS2N tias2n tis2n 1k
RTIS3 tias3 tis3 1k
RTIS3N tias3n tis3n 1k
RTQ0 tqa0 tq0 1k
RTQ0N tqa0n tq0n 1k
RTQ1 tqa1 tq1 1k
RTQ1N tqa1n tq1n 1k
RTQ2 tqa2 tq2 1k
RTQ2N tqa2n tq2n 1k
RTQ3 tqa3 tq3 1k
RTQ3N tqa3n tq3n 1k
RTQ4 tqa4 tq4 1k
RTQ4N tqa4n tq4n 1k
RTQ5 tqa5 tq5 1k
RTQ5N tqa5n tq5n 1k
RTQS1 tqas1 tqs1 1k
RTQS1N tqas1n tqs1n 1k
RTQS2 tqas2 tqs2 1k
RTQS2N tqas2n tqs2n 1k
RTQS3 tqas3 tqs3 1k
RTQS3N tqas3n tqs3n 1k

* the I/Q core
Xcore vcc 0 iref mode bip bin bqp bqn vbgm lip lin vblo bop bon bct ilp iln qlp qln outp outn
+ ti0 ti0n ti1 ti1n ti2 ti2n ti3 ti3n ti4 ti4n ti5 ti5n tis1 tis1n tis2 tis2n tis3 tis3n
+ tq0 tq0n tq1 tq1n tq2 tq2n tq3 tq3n tq4 tq4n tq5 tq5n tqs1 tqs1n tqs2 tqs2n tqs3 tqs3n iq_core

* the vectors written
.save v(ti0) v(ti0n) v(ti1) v(ti1n) v(ti2) v(ti2n) v(ti3) v(ti3n) v(ti4) v(ti4n) v(ti5) v(ti5n) v(tis1) v(tis1n) v(tis2) v(tis2n) v(tis3) v(tis3n)
.save v(tq0) v(tq0n) v(tq1) v(tq1n) v(tq2) v(tq2n) v(tq3) v(tq3n) v(tq4) v(tq4n) v(tq5) v(tq5n) v(tqs1) v(tqs1n) v(tqs2) v(tqs2n) v(tqs3) v(tqs3n)
.save i(voutp) i(voutn) v(ilp) v(iln) v(qlp) v(qln)
* The quad emitter nets are probed by name, so the drawn core must keep the labels gip, gin,
* gqp and gqn.
.save v(xcore.gip) v(xcore.gin) v(xcore.gqp) v(xcore.gqn)

* straight to gmin stepping for the first point
.option noopiter

* With the default gmin each matrix factorization at the fast corner takes five times as long
* as at the typical corner. At 1e-11 S it takes 1.6 times, and the figures move by under 0.001 LSB.
.option gmin=1e-11

.control
set wr_singlescale
set wr_vecnames
dc vsweep 0 2944 1
wrdata trim_dac.txt v(ilp) v(iln) v(qlp) v(qln) v(ti0) v(ti0n) v(ti1) v(ti1n) v(ti2) v(ti2n) v(ti3) v(ti3n) v(ti4) v(ti4n) v(ti5) v(ti5n) v(tis1) v(tis1n) v(tis2) v(tis2n) v(tis3) v(tis3n) v(tq0) v(tq0n) v(tq1) v(tq1n) v(tq2) v(tq2n) v(tq3) v(tq3n) v(tq4) v(tq4n) v(tq5) v(tq5n) v(tqs1) v(tqs1n) v(tqs2) v(tqs2n) v(tqs3) v(tqs3n) i(voutp) i(voutn) v(xcore.gip) v(xcore.gin) v(xcore.gqp) v(xcore.gqn)
.endc

.end
