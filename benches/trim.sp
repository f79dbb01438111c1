* trim: LO feedthrough in one mode at one trim code, IF silent

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include fixture_iq.spice

* run parameters
* This line must follow the fixture, whose sources set their own ti and tq, because the last
* definition of a parameter is the one that holds.
.param mode_high=0 ti=128 tq=128 stop=0.335n
.csparam stop={stop}

* straight to gmin stepping
.option noopiter

* silent IF sources
VIFI ifia ifib 0
VIFQ ifqa ifqb 0

* output, LO source and the mismatch signature
.save v(rfout) v(lopa) v(lona) v(xdut.vbgm)

.control
set wr_singlescale
set wr_vecnames

* With the IF silent the step sits at its limit, so a 0.5 ps limit takes a quarter off each run,
* and moves the leak by a vector about 92 dB below the LO port (design notes, Floor of the
* trimmed figures).
tran 0.5p $&stop 0 0.5p
wrdata trim.txt v(rfout) v(lopa) v(lona) v(xdut.vbgm)
.endc

.end
