* Switching quad

.subckt quad outp outn lop lon ep en gnd

* cross-coupled pairs
* Each of the four switches is four Nx 2 devices, because the kit draws area mismatch per instance
* (10 %, capacitances too), and the base-collector capacitance mismatch of the switches
* leaks the LO to the output; four draws halve it.
XQ1A outp lop ep gnd npn13G2 Nx=2  $ on at 11 and 21 mA/um2 by mode, 2x peaks at the fT peak of 42 mA/um2 (device tables)
XQ1B outp lop ep gnd npn13G2 Nx=2
XQ1C outp lop ep gnd npn13G2 Nx=2
XQ1D outp lop ep gnd npn13G2 Nx=2
XQ2A outn lon ep gnd npn13G2 Nx=2
XQ2B outn lon ep gnd npn13G2 Nx=2
XQ2C outn lon ep gnd npn13G2 Nx=2
XQ2D outn lon ep gnd npn13G2 Nx=2
XQ3A outn lop en gnd npn13G2 Nx=2
XQ3B outn lop en gnd npn13G2 Nx=2
XQ3C outn lop en gnd npn13G2 Nx=2
XQ3D outn lop en gnd npn13G2 Nx=2
XQ4A outp lon en gnd npn13G2 Nx=2
XQ4B outp lon en gnd npn13G2 Nx=2
XQ4C outp lon en gnd npn13G2 Nx=2
XQ4D outp lon en gnd npn13G2 Nx=2

.ends quad
