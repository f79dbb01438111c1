* trim_drift: LO feedthrough in one mode at one trim code and temperature, IF silent

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include fixture_iq.spice

* run parameters
* This line must follow the fixture, whose sources set their own ti and tq, because the last
* definition of a parameter is the one that holds.
.param mode_high=0 ti=128 tq=128 stop=0.335n temperature=27
.csparam stop={stop}
.csparam temperature={temperature}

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

* the run's own temperature in place of the corner's
option temp=$&temperature

* With the IF silent the step sits at its limit, so a 0.5 ps limit takes a quarter off each run,
* and moves the leak by a vector about 92 dB below the LO port (design notes, Floor of the
* trimmed figures).
tran 0.5p $&stop 0 0.5p
wrdata trim.txt v(rfout) v(lopa) v(lona) v(xdut.vbgm)
.endc

.end
