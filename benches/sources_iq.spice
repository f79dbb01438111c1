* I/Q mixer sources and load

.include supplies.spice
.param ti=128 tq=128 vddd_delay=0

* floating IF source resistances, I and Q
RIFIA ifia ifip 50
RIFIB ifib ifin 50
RIFQA ifqa ifqp 50
RIFQB ifqb ifqn 50

* trim supply and code bits, offset binary
VDDD vdddsrc 0 PWL(0 {vddd*(1-ramp)} {vddd_delay+1n} {vddd*(1-ramp)} {vddd_delay+100n} {vddd})
RDDD vdddsrc vddd 1
.func bit(code, place) {floor(code/pow(2, place)) - 2*floor(code/pow(2, place + 1))}
VTI0 tia0 0 {vddd*bit(ti, 0)}
VTI1 tia1 0 {vddd*bit(ti, 1)}
VTI2 tia2 0 {vddd*bit(ti, 2)}
VTI3 tia3 0 {vddd*bit(ti, 3)}
VTI4 tia4 0 {vddd*bit(ti, 4)}
VTI5 tia5 0 {vddd*bit(ti, 5)}
VTI6 tia6 0 {vddd*bit(ti, 6)}
VTI7 tia7 0 {vddd*bit(ti, 7)}
VTQ0 tqa0 0 {vddd*bit(tq, 0)}
VTQ1 tqa1 0 {vddd*bit(tq, 1)}
VTQ2 tqa2 0 {vddd*bit(tq, 2)}
VTQ3 tqa3 0 {vddd*bit(tq, 3)}
VTQ4 tqa4 0 {vddd*bit(tq, 4)}
VTQ5 tqa5 0 {vddd*bit(tq, 5)}
VTQ6 tqa6 0 {vddd*bit(tq, 6)}
VTQ7 tqa7 0 {vddd*bit(tq, 7)}
RTI0 tia0 ti0 1k
RTI1 tia1 ti1 1k
RTI2 tia2 ti2 1k
RTI3 tia3 ti3 1k
RTI4 tia4 ti4 1k
RTI5 tia5 ti5 1k
RTI6 tia6 ti6 1k
RTI7 tia7 ti7 1k
RTQ0 tqa0 tq0 1k
RTQ1 tqa1 tq1 1k
RTQ2 tqa2 tq2 1k
RTQ3 tqa3 tq3 1k
RTQ4 tqa4 tq4 1k
RTQ5 tqa5 tq5 1k
RTQ6 tqa6 tq6 1k
RTQ7 tqa7 tq7 1k
