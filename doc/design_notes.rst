Design notes
============

Each note records a design failure met while building the mixer, with its
cause and the fix. Figures name the run that made them. Every figure here is
from the schematic, simulated by ``signoff sim signoff/upmixer.toml BENCH
--corner tt`` unless another corner is named.

LO isolation below 25 dB with mismatch
--------------------------------------

The first gm pair used one Nx 10 npn13G2 per side. The ``isolation`` bench
with 20 mismatch samples at the typical corner gave 18.3 dB in the worst
sample (high-linearity mode), and 5 of 20 samples missed the 25 dB row.

The kit draws a 10 % emitter-area mismatch for every npn13G2 instance,
whatever its Nx. The resulting V_BE offset of about 3.7 mV between the two
sides sets a DC current offset of about 0.4 mA in high-linearity mode, and
the quad commutates that offset into an LO tone at RFOUT.

Each side is now five Nx 2 devices in parallel, which averages five draws
and lowers the offset by a factor of 2.2. The same run then gave 25.4 dB in
the worst sample and 20 of 20 samples met the row. After the larger LO
drive described below, the whole ``signoff run`` on commit b29a962 gave
27.2 dB in the worst sample. Ten Nx 1 devices per side would give about
3 dB more at the cost of more collector-substrate capacitance at the quad
emitters.

Keep-alive gate left open
-------------------------

The first netlist brought the keep-alive gate out of the bias block on a
port of its own that nothing drove, so the operating point put it at 0.19 V
and the keep-alive sinks were off. The gate is now the reference diode node
(IREF) itself, and the operating point shows 0.50 mA in each sink.

LO buffer base level too high
-----------------------------

The first VBLO resistor was drawn 1 um wide for a 1.4 kohm value that needs
0.5 um at the same length, so VBLO sat 0.36 V below VCC instead of 0.7 V.
The resistor is now 0.5 um wide and the drop is 0.70 V at 0.5 mA.

Output network tuning
---------------------

The balun tuning capacitors were first sized from an ideal-transformer
estimate (42 fF across the primary with the quad collectors, 45 fF across
the secondary). The ``conversion`` bench gave 2.04 dB low-power gain, just
above the 2 dB stretch row. A sweep of both capacitors, run on copies of
the ``conversion`` deck at the typical corner in low-power mode, found the
best match at 32 fF across the primary and 24 fF across the secondary,
which gave 3.37 dB. Raising the primary capacitor by 18 % from there cost
0.35 dB, and raising the secondary capacitor by 27 % cost 0.42 dB. The LO
tank was swept from 50 to 95 pH at the same time, and 60 pH gave the
largest gain in both modes.

High-linearity compression short at the slow corner
---------------------------------------------------

With the first output network, the whole ``signoff run`` gave a
high-linearity OP1dB of -5.13 dBm at the slow corner against the -4 dBm
row. The gain fell gradually from low drive, and the LO swing at the quad
bases was only 0.22 V at the slow corner against 0.29 V at the typical
one.

The retuned output network raised the output power for the same current,
and OP1dB at the slow corner moved to about -3.6 dBm in a short sweep of
the high-linearity mode alone, run on a copy of the ``compression`` deck.
Raising the DC-neutral LO buffer shunt from 150 to 250 ohm increased the
quad drive to 0.27 V at the slow corner and gave -2.71 dBm there in
``signoff sim signoff/upmixer.toml compression --corner tt,slow,fast``.

Quad V_CE over 1.6 V after the output match
-------------------------------------------

The retuned output network also raised the collector swing. At 3 dB past
input P1dB in high-linearity mode the quad reached 1.63 V at the typical
corner and 1.70 V at the fast corner. A 5 ohm rsil feed at the balun centre
tap, decoupled with 2.4 pF, now drops the quad collectors by 0.1 V in
high-linearity mode and 0.05 V in low-power mode. The same compression run
gave a largest V_CE of 1.514 V at the fast corner. The quad headroom at the
low end stays above 0.6 V, as the headroom check in the datasheet shows.

Bias resistor current density
-----------------------------

The R3_CMC model of rsil prints a debug warning that the current density in
the shared gm emitter resistors exceeds its jmax. The kit's model card sets
no jmax, so the figure is the model's default, not a layout rule of the
kit. The widths of the emitter and shared resistors must be set from the
kit's current-density rules when the core is drawn.
