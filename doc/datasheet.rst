W-band up-conversion mixer
==========================

The mixer converts a 1.25 GHz differential IF to the 91.25 GHz upper
sideband of a 90 GHz LO in IHP SG13G2. A degenerated common-emitter gm pair
drives a Gilbert switching quad, a differential-pair LO buffer sets the quad
base level and drive, and a lumped transformer balun delivers the output to
50 ohm. The IF enters through a second-order LC low-pass whose damping
resistor is the 100 ohm rppd termination, so the same network matches the
port, biases the gm bases through its centre tap and rejects the IF DAC's
harmonics. A static MODE pin doubles the gm current for high linearity.

Every figure on this page is from the extracted layout: the drawn core's
transistors, resistors and capacitors with the wiring capacitance that
signoff extracts, and the lumped IF network, LO tank and balun of the top
cell with a stated Q and estimated loads for their wires. The figures come
from ``signoff run signoff/upmixer.toml`` on commit b452a32 at the corners
below, unless a line names another run. No figure comes from the model
yet.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors, capacitors, bipolars
   * - tt
     - typical
     - 2.4 V
     - 27 C
     - typical
   * - slow
     - ss
     - 2.2 V
     - -40 C
     - wcs
   * - fast
     - ff
     - 2.6 V
     - 85 C
     - bcs

The IF source is 100 ohm differential and floating, because the termination
centre tap sets the IF common mode near 1.0 V. The LO source is 100 ohm
differential with 3 dBm available, and any source reference works because
the LO port is AC-coupled on chip. IREF is 100 uA into the chip and may
arrive before, with or after VCC (see Power-up). MODE below 0.4 V or open
selects low power, and MODE above 1.6 V selects high linearity.

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow
     - tt
     - fast
     - Unit
   * - SSB conversion gain, low power
     - at least -3
     - 6.04
     - 6.04
     - 5.71
     - dB
   * - SSB conversion gain, high linearity
     -
     - 6.34
     - 7.17
     - 7.51
     - dB
   * - Output P1dB, high linearity
     - at least -4
     - -2.10
     - -0.70
     - 0.18
     - dBm
   * - Output P1dB, low power
     -
     - -6.03
     - -5.21
     - -4.63
     - dBm
   * - OP1dB step between modes
     - at least 3 (tt)
     - 3.93
     - 4.51
     - 4.81
     - dB
   * - Gain spread, 0.1 to 1.25 GHz IF, worse mode
     - at most 2
     - 1.66
     - 1.37
     - 1.12
     - dB
   * - Largest gain rise toward higher IF, worse mode
     - at most 0.1
     - 0
     - 0
     - 0.006
     - dB
   * - Rejection at 2.5 GHz IF, worse mode
     - at least 5
     - 7.23
     - 6.44
     - 5.60
     - dB
   * - Rejection at 3.75 GHz IF, worse mode
     - at least 12 (tt, stretch)
     - 13.84
     - 12.78
     - 11.57
     - dB
   * - Largest V_CE to 3 dB past input P1dB
     - at most 1.6
     - 1.482
     - 1.535
     - 1.545
     - V
   * - Supply power, high linearity
     - at most 75 (tt)
     - 61.7
     - 70.1
     - 79.7
     - mW
   * - Supply power, low power
     -
     - 39.5
     - 45.1
     - 51.6
     - mW

LO-to-RF isolation was run with the 20 fixed-seed mismatch samples at the
typical corner, and the worst sample gave 28.6 dB against the 25 dB row.
Note that the extraction merges the four Nx 2 devices of each quad switch
into one device, so the samples draw one quad mismatch per switch instead
of four, and the figure is pessimistic for the core as drawn. With the
quad split back into its sixteen devices in a copy of the extracted
netlist, the worst sample gave 30.2 dB (design notes, LO isolation on the
extracted core). The LO drive at the quad bases is
0.24 to 0.41 V peak differential over the corners and modes
(``conversion``, lo_swing_lp_v and lo_swing_hl_v).

.. figure:: plots/if_response.png

   Conversion gain against IF frequency at the typical corner, -40 dBm
   available per tone on the 50 MHz grid (``if_response``, extracted
   layout).
   Drawn by ``python3 -m upmixer.plots build/signoff/upmixer/spec``.

.. figure:: plots/compression.png

   Output power at 91.25 GHz against available IF power at the typical
   corner (``compression``, extracted layout). Drawn by the same command.

Bias and headroom
-----------------

The collector-emitter limit of 1.6 V on a 2.6 V supply sets the bias
levels. The quad base level sits a PTAT drop below VCC, made by the LO
buffer's rsil loads and a tail current taken from a dVBE leg through the
same rsil. The dVBE leg runs its unit diode at the fixed mirrored IREF, so
the drop follows the resistor corner through the logarithm of that leg.
``conversion`` (figure quad_base_drop, high-linearity mode) gives the drop
below at the corners, and ``make crossings`` at the passives-against-
transistors crossings.

.. list-table::
   :header-rows: 1

   * - Corner
     - Quad base drop (V)
   * - slow
     - 0.285
   * - tt
     - 0.357
   * - fast
     - 0.410
   * - ss transistors, bcs passives and bipolars, 2.2 V, -40 C
     - 0.259
   * - ff transistors, wcs passives and bipolars, 2.6 V, 85 C
     - 0.437

A 5 ohm feed at the balun centre tap lowers the quad collectors by 0.1 V in
high-linearity mode.

The table below is the hand budget with V_BE from the npn13G2 device tables
(``python3 -m upmixer.headroom``). It takes the planned 0.34 V collector
peak and 0.15 V LO peak per side. The simulated largest V_CE in the
performance table is the binding figure.

.. list-table::
   :header-rows: 1

   * - Case
     - V_CE (V)
   * - quad maximum, cold
     - 1.435
   * - quad maximum, hot
     - 1.483
   * - gm transistor cut off, hot, 2.6 V
     - 1.509
   * - gm transistor cut off, cold, 2.6 V
     - 1.524
   * - quad minimum, hot
     - 0.653
   * - LO buffer maximum, cold
     - 1.235

.. figure:: plots/npn13g2_ft_fmax.png

   fT and fmax of npn13G2 against collector current density, V_CE 1.2 V,
   self-heating on (``make tables``). fT peaks at 352 GHz near
   40 mA/um2 at 27 C.

Power-up
--------

IREF may arrive before, with or after VCC, or not at all. Until IREF flows,
a detector on the IREF mirror holds the bases of the gm pair, the LO buffer
tail and the PTAT device at ground through hv nMOS switches (184 ohm at the
fast corner, so 0.23 kohm at the gm bases with the IF network), and the
core draws about 2.4 uA. The gm bases are released about 200 ns after the
others. No npn13G2 carries more than 1 % of its operating current while its
V_CE is above 1.6 V in any of these orders. ``powerup`` on the extracted
core at the fast corner, both modes, gives at most 0.003 % with IREF late
or absent, a largest V_CE of 1.303 V with IREF ramped with the supply, and
2.4 uA of supply current without IREF.

Layout
------

The core (gm pair, quad, LO buffer and bias) is drawn from the kit's PCells
by ``layout/draw_core.py`` (``make layout``). It is 238.9 by 156.0 um, and
``signoff run signoff/core.toml`` gives an area of 37 268 um2, zero DRC
errors and an LVS match. The gm pair sits directly under the quad in common
centroid, the LO buffer beside it, and the bias block below. The output
balun attaches at the top edge (outp, outn, vcc), the LO tank at the top
edge above the LO buffer (qbp, qbn), the LO network at the left edge (lip,
lin, vblo) and the IF network at the bottom edge (bgp, bgn, vbgm). The
inductors and the balun are not drawn and stay lumped in the top cell, with
estimated loads for the wires between them and the core.

.. figure:: plots/core_layout.png

   The drawn core (``make layout-plot``).
