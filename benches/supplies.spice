* Mixer supplies, LO source and load

.param mode_high=0 plo=3 ramp=0 iref_amps=100u
.param alo={sqrt(800*1e-3*pow(10, plo/10))/2}

* supply, ramped from zero in the power-up bench, and reference
VCC vcc 0 PWL(0 {vdd*(1-ramp)} 100n {vdd})
IREF 0 iref {iref_amps}
VMODE modes 0 PWL(0 {mode_high*vdd*(1-ramp)} 100n {mode_high*vdd})
RMODE modes mode 1k

* ground-referenced 100 ohm LO source, EMF per side for plo available
VLOP lopa 0 SIN(0 {alo} 90G)
VLON lona 0 SIN(0 {alo} 90G 0 0 180)
RLOP lopa lop 50
RLON lona lon 50

* 50 ohm load
RLOAD rfout 0 50
