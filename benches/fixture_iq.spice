* I/Q mixer test fixture

.include ../cells/upmixer_iq.spice
.include sources_iq.spice

XDUT ifip ifin ifqp ifqn lop lon rfout iref mode vcc vddd 0
+ ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 upmixer_iq
