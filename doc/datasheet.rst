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

Every figure on this page is from the schematic (transistors, the kit's
resistors and capacitors, estimated wire loads, and lumped inductors and
balun with a stated Q). The figures come from ``signoff run
signoff/upmixer.toml`` on commit b29a962 at the corners below, unless a
line names another run. No figure comes from the model or an extracted
layout yet.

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
the LO port is AC-coupled on chip. IREF is 100 uA into the chip and must be
present whenever VCC is above 1 V. MODE below 0.4 V or open selects low
power, and MODE above 1.6 V selects high linearity.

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
     - 3.50
     - 3.90
     - 3.86
     - dB
   * - SSB conversion gain, high linearity
     -
     - 4.03
     - 5.01
     - 5.22
     - dB
   * - Output P1dB, high linearity
     - at least -4
     - -2.71
     - -1.20
     - -0.30
     - dBm
   * - Output P1dB, low power
     -
     - -6.97
     - -6.20
     - -5.76
     - dBm
   * - OP1dB step between modes
     - at least 3 (tt)
     - 4.26
     - 5.00
     - 5.46
     - dB
   * - Gain spread, 0.1 to 1.25 GHz IF, worse mode
     - at most 2
     - 1.63
     -
     -
     - dB
   * - Rejection at 2.5 GHz IF, worse mode
     - at least 5
     -
     -
     - 5.43
     - dB
   * - Rejection at 3.75 GHz IF, worse mode
     - at least 12 (tt, stretch)
     -
     - 12.65
     -
     - dB
   * - Largest V_CE to 3 dB past input P1dB
     - at most 1.6
     - 1.468
     - 1.495
     - 1.515
     - V
   * - Supply power, high linearity
     - at most 75 (tt)
     - 59.7
     - 67.6
     - 76.7
     - mW
   * - Supply power, low power
     -
     - 38.7
     - 44.0
     - 50.2
     - mW

The IF rows give only the worst corner, as the spec table does. LO-to-RF
isolation was run with 20 fixed-seed mismatch samples at the typical
corner, and the worst sample gave 27.2 dB against the 25 dB row. The LO
drive at the quad bases is 0.24 to 0.44 V peak differential over the
corners and modes (``conversion``, lo_swing_lp_v and lo_swing_hl_v).

.. figure:: plots/if_response.png

   Conversion gain against IF frequency at the typical corner, -40 dBm
   available per tone on the 50 MHz grid (``if_response``, schematic).
   Drawn by ``python3 -m upmixer.plots build/signoff/upmixer/spec``.

.. figure:: plots/compression.png

   Output power at 91.25 GHz against available IF power at the typical
   corner (``compression``, schematic). Drawn by the same command.

Bias and headroom
-----------------

The collector-emitter limit of 1.6 V on a 2.6 V supply sets the bias
levels. The quad base level sits a PTAT drop below VCC, made by the LO
buffer's rsil loads and a tail current taken from a dVBE leg through the
same rsil, so the drop is 0.34 V at 27 C and follows temperature but not
the resistor corner. A 5 ohm feed at the balun centre tap lowers the quad
collectors by 0.1 V in high-linearity mode.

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

With IREF ramped together with the supply at the fast corner, no npn13G2
exceeds 1.33 V. With IREF absent the core draws 23 uA and no transistor
conducts, although the gm collectors float up to 2.2 V. With IREF 1 us
late, the gm transistors see up to 2.2 V while their current starts, which
is why IREF must be present whenever VCC is above 1 V (``powerup``).
