* Centre-tapped LO tank at the buffer outputs

.subckt lo_tank_ct p n ct inductance=89p

* two halves, Q 15 at 90 GHz, each carrying half the buffer current to the centre tap
* The loss sits in parallel, because a series loss resistor would drop the buffer's DC
* current and set the Q bases apart from the I bases, which take their level from ct.
LA p ct {inductance/2}
RA p ct {inductance*8.482e12/2}  $ 15 omega L at 90 GHz
LB ct n {inductance/2}
RB ct n {inductance*8.482e12/2}

.ends lo_tank_ct
