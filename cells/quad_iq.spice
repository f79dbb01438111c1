* I/Q switching quad

.subckt quad_iq outp outn lop lon ep en gnd

* cross-coupled pairs
* Each switch is four Nx 2 devices, because the kit draws one area mismatch per instance and the
* switches' base-collector capacitance mismatch leaks the LO to the output; four draws halve it.
XQ1A outp b1a ep gnd npn13G2 Nx=2  $ on at 11 and 21 mA/um2 by mode, 2x peaks at the fT peak of 42 mA/um2 (device tables)
XQ1B outp b1b ep gnd npn13G2 Nx=2
XQ1C outp b1c ep gnd npn13G2 Nx=2
XQ1D outp b1d ep gnd npn13G2 Nx=2
XQ2A outn b2a ep gnd npn13G2 Nx=2
XQ2B outn b2b ep gnd npn13G2 Nx=2
XQ2C outn b2c ep gnd npn13G2 Nx=2
XQ2D outn b2d ep gnd npn13G2 Nx=2
XQ3A outn b3a en gnd npn13G2 Nx=2
XQ3B outn b3b en gnd npn13G2 Nx=2
XQ3C outn b3c en gnd npn13G2 Nx=2
XQ3D outn b3d en gnd npn13G2 Nx=2
XQ4A outp b4a en gnd npn13G2 Nx=2
XQ4B outp b4b en gnd npn13G2 Nx=2
XQ4C outp b4c en gnd npn13G2 Nx=2
XQ4D outp b4d en gnd npn13G2 Nx=2

* base resistors
* Each device takes its base through a resistor of its own, so that no two devices share all
* their nets and the extraction keeps them apart. Merged into one Nx 8 a switch draws one
* mismatch instead of four, and the worst of 20 image samples fell to 25.8 dB.
XRB1A lop b1a gnd rsil w=4u l=0.5u  $ 3.1 ohm, 6 % of an Nx 2 device's 56 ohm base resistance
XRB1B lop b1b gnd rsil w=4u l=0.5u
XRB1C lop b1c gnd rsil w=4u l=0.5u
XRB1D lop b1d gnd rsil w=4u l=0.5u
XRB2A lon b2a gnd rsil w=4u l=0.5u
XRB2B lon b2b gnd rsil w=4u l=0.5u
XRB2C lon b2c gnd rsil w=4u l=0.5u
XRB2D lon b2d gnd rsil w=4u l=0.5u
XRB3A lop b3a gnd rsil w=4u l=0.5u
XRB3B lop b3b gnd rsil w=4u l=0.5u
XRB3C lop b3c gnd rsil w=4u l=0.5u
XRB3D lop b3d gnd rsil w=4u l=0.5u
XRB4A lon b4a gnd rsil w=4u l=0.5u
XRB4B lon b4b gnd rsil w=4u l=0.5u
XRB4C lon b4c gnd rsil w=4u l=0.5u
XRB4D lon b4d gnd rsil w=4u l=0.5u

.ends quad_iq
