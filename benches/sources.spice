* Mixer sources and load

.include supplies.spice

* floating IF source resistance
RIFA ifa ifp 50
RIFB ifb ifn 50
