* Switching quad

.subckt quad outp outn lop lon ep en gnd

* cross-coupled pairs
XQ1 outp lop ep gnd npn13G2 Nx=8  $ on at 11 and 21 mA/um2 by mode, 2x peaks at the fT peak of 42 mA/um2 (device tables)
XQ2 outn lon ep gnd npn13G2 Nx=8
XQ3 outn lop en gnd npn13G2 Nx=8
XQ4 outp lon en gnd npn13G2 Nx=8

.ends quad
