* iq_conversion: I/Q conversion in one mode at one trim code

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include fixture_iq.spice

* run parameters
* This line must follow the fixture, whose sources set their own ti and tq, because the last
* definition of a parameter is the one that holds.
.param mode_high=0 pif=-30 ti=128 tq=128

* straight to gmin stepping
.option noopiter

* IF tones in quadrature with Q leading I, EMF for pif available at each port
.param aif={sqrt(800*1e-3*pow(10, pif/10))}
VIFI ifia ifib SIN(0 {aif} 1.25G 0 0 0)
VIFQ ifqa ifqb SIN(0 {aif} 1.25G 0 0 90)

* output, IF sources, supplies and quad drive
.save v(rfout) v(ifia) v(ifib) v(vcc) i(vcc) v(vddd) i(vddd) v(xdut.ilp) v(xdut.iln) v(xdut.qlp) v(xdut.qln)

.control
set wr_singlescale
set wr_vecnames
tran 0.25p 2.4n 0 0.25p
wrdata conversion.txt v(rfout) v(ifia) v(ifib) v(vcc) i(vcc) v(vddd) i(vddd) v(xdut.ilp) v(xdut.iln) v(xdut.qlp) v(xdut.qln)
.endc

.end
