* model_network: IF network response of the transistors, from the source EMF to the gm bases

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include fixture.spice
.param mode_high=0 plo=-300

* unit EMF across the 100 ohm source
VIF ifa ifb DC 0 AC 1

.control
set wr_singlescale
set wr_vecnames
ac dec 40 10meg 5g
let base = mag(v(xdut.bgp) - v(xdut.bgn))
let port = mag(v(ifp) - v(ifn))
wrdata network.txt base port
.endc

.end
