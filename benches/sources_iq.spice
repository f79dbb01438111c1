* I/Q mixer sources and load

.include supplies.spice
.param ti=128 tq=128 vddd_delay=0

* floating IF source resistances, I and Q
RIFIA ifia ifip 50
RIFIB ifib ifin 50
RIFQA ifqa ifqp 50
RIFQB ifqb ifqn 50

* trim supply, and the code lines that the trim register drives from it, offset binary
VDDD vdddsrc 0 PWL(0 {vddd*(1-ramp)} {vddd_delay+1n} {vddd*(1-ramp)} {vddd_delay+100n} {vddd})
RDDD vdddsrc vddd 1
.func bit(code, place) {floor(code/pow(2, place)) - 2*floor(code/pow(2, place + 1))}
.func segment(code, number) {min(1, floor(code/(64*number)))}
ETI0 tia0 0 vddd 0 {bit(ti, 0)}
ETI0N tia0n 0 vddd 0 {1 - bit(ti, 0)}
ETI1 tia1 0 vddd 0 {bit(ti, 1)}
ETI1N tia1n 0 vddd 0 {1 - bit(ti, 1)}
ETI2 tia2 0 vddd 0 {bit(ti, 2)}
ETI2N tia2n 0 vddd 0 {1 - bit(ti, 2)}
ETI3 tia3 0 vddd 0 {bit(ti, 3)}
ETI3N tia3n 0 vddd 0 {1 - bit(ti, 3)}
ETI4 tia4 0 vddd 0 {bit(ti, 4)}
ETI4N tia4n 0 vddd 0 {1 - bit(ti, 4)}
ETI5 tia5 0 vddd 0 {bit(ti, 5)}
ETI5N tia5n 0 vddd 0 {1 - bit(ti, 5)}
ETIS1 tias1 0 vddd 0 {segment(ti, 1)}
ETIS1N tias1n 0 vddd 0 {1 - segment(ti, 1)}
ETIS2 tias2 0 vddd 0 {segment(ti, 2)}
ETIS2N tias2n 0 vddd 0 {1 - segment(ti, 2)}
ETIS3 tias3 0 vddd 0 {segment(ti, 3)}
ETIS3N tias3n 0 vddd 0 {1 - segment(ti, 3)}
ETQ0 tqa0 0 vddd 0 {bit(tq, 0)}
ETQ0N tqa0n 0 vddd 0 {1 - bit(tq, 0)}
ETQ1 tqa1 0 vddd 0 {bit(tq, 1)}
ETQ1N tqa1n 0 vddd 0 {1 - bit(tq, 1)}
ETQ2 tqa2 0 vddd 0 {bit(tq, 2)}
ETQ2N tqa2n 0 vddd 0 {1 - bit(tq, 2)}
ETQ3 tqa3 0 vddd 0 {bit(tq, 3)}
ETQ3N tqa3n 0 vddd 0 {1 - bit(tq, 3)}
ETQ4 tqa4 0 vddd 0 {bit(tq, 4)}
ETQ4N tqa4n 0 vddd 0 {1 - bit(tq, 4)}
ETQ5 tqa5 0 vddd 0 {bit(tq, 5)}
ETQ5N tqa5n 0 vddd 0 {1 - bit(tq, 5)}
ETQS1 tqas1 0 vddd 0 {segment(tq, 1)}
ETQS1N tqas1n 0 vddd 0 {1 - segment(tq, 1)}
ETQS2 tqas2 0 vddd 0 {segment(tq, 2)}
ETQS2N tqas2n 0 vddd 0 {1 - segment(tq, 2)}
ETQS3 tqas3 0 vddd 0 {segment(tq, 3)}
ETQS3N tqas3n 0 vddd 0 {1 - segment(tq, 3)}

* register output resistance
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
