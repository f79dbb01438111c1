* I/Q mixer test fixture

.include ../cells/upmixer_iq.spice
.include sources_iq.spice

XDUT ifip ifin ifqp ifqn lop lon rfout iref mode vcc 0
+ ti0 ti0n ti1 ti1n ti2 ti2n ti3 ti3n ti4 ti4n ti5 ti5n tis1 tis1n tis2 tis2n tis3 tis3n
+ tq0 tq0n tq1 tq1n tq2 tq2n tq3 tq3n tq4 tq4n tq5 tq5n tqs1 tqs1n tqs2 tqs2n tqs3 tqs3n upmixer_iq
