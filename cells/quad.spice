* Switching quad

.subckt quad outp outn lop lon ep en gnd

* cross-coupled pairs
XQ1 outp lop ep gnd npn13G2 Nx=8  $ 10.4 mA/um2 at 5.25 mA mean, peak fT density at 10.5 mA (device tables)
XQ2 outn lon ep gnd npn13G2 Nx=8
XQ3 outn lop en gnd npn13G2 Nx=8
XQ4 outp lon en gnd npn13G2 Nx=8

.ends quad
