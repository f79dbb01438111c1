W-band up-conversion mixer
==========================

This IP converts a 1.25 GHz differential IF to the 91.25 GHz upper sideband
of a 90 GHz LO in IHP SG13G2, for one transmit channel of an E/W-band
phased-array transmitter. A degenerated common-emitter gm pair drives a
Gilbert switching quad, a differential-pair LO buffer sets the quad base
level and drive, and a lumped transformer balun delivers the output to
50 ohm. The IF enters through a second-order LC low-pass whose damping
resistor is the 100 ohm rppd termination, so one network matches the port,
biases the gm bases through its centre tap and rejects the IF DAC's
harmonics. A static MODE pin doubles the gm current for high linearity.

::

   IFP/IFN --- if_network ---+-- gm_pair --- quad --- out_balun --- RFOUT
   100 ohm diff, LC low-pass | VBGM          | bases   centre tap    50 ohm
                             |               |         from VCC
   LOP/LON --- lo_network ---+-- lo_buffer --+-- lo_tank
   AC-coupled, 100 ohm diff  | VBLO
                             |
   IREF, MODE -------------- bias: VBGM, VBLO, PTAT tail, keep-alive, holds

The core (gm pair, quad, LO buffer and bias) is drawn. The IF network, LO
network, LO tank and balun are lumped models with a stated Q in the top
cell ``upmixer``, with estimated loads for the wires to the core.

Every figure on this page names its source. Extracted-layout figures come
from ``signoff run signoff/upmixer.toml`` on commit a088810, which
simulates the netlist that signoff extracts from the drawn core (devices
and wiring capacitance) inside the lumped networks. Model figures come
from ``make model-records`` on commit a088810, which fits the
Verilog-A model from the extracted transistors at each corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Note
   * - IFP, IFN
     - input
     - DC about 1.0 V, set on chip
     - 100 ohm differential, floating or AC-coupled source
   * - LOP, LON
     - input
     - 3 dBm available at 90 GHz
     - 100 ohm differential, AC-coupled on chip, any source reference
   * - RFOUT
     - output
     - 50 ohm single-ended
     - balun secondary, other end grounded
   * - IREF
     - input
     - 100 uA into the chip
     - sets every bias current; without it the core is held off; keep it
       while VCC is up
   * - MODE
     - input
     - below 0.4 V or open for low power, above 1.6 V for high linearity
     - 100 kohm pull-down, static
   * - VCC, GND
     - supply
     - 2.2 to 2.6 V
     -

Operating conditions
--------------------

The rows are held at the three corners below. Their resistor, capacitor
and bipolar corners follow the transistors, so the slow corner is the
headroom case and the fast corner the breakdown and power case.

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

Drive the IF from a 100 ohm differential source, floating or AC-coupled,
because the termination centre tap sets the IF common mode. Drive the LO
with 3 dBm from a 100 ohm differential source. Supply IREF as 100 uA into
the pin. MODE is a static input and must not toggle while the mixer
carries signal.

Power-up order
~~~~~~~~~~~~~~

IREF may arrive before, with or after VCC, or not at all. Until IREF flows,
a detector on the IREF mirror holds the bases of the gm pair, the LO buffer
tail and the PTAT device at ground through hv nMOS switches (184 ohm at the
fast corner). The gm bases are released
about 200 ns after the others. No npn13G2 carries more than 1 % of its
operating current while its V_CE is above 1.6 V in any of these orders.
``powerup`` on the extracted core at the fast corner, both modes, gives at
most 0.003 % with IREF late or absent, a largest V_CE of 1.303 V
with IREF ramped with the supply over 100 ns, and 2.4 uA of supply current
without IREF.

The design has no feedback amplifier and no self-biased block. Every bias
current is mirrored from IREF, and the LO buffer and gm pair are open-loop
stages, so there is no loop whose stability must be shown and no
zero-current state from which a block must start.

Keep IREF flowing while VCC is up, and remove VCC before or with IREF. If
IREF is removed first, the LO buffer is held before the gm pair, and the gm
pair then conducts above 1.6 V of V_CE. At the fast corner, with VCC up
and no LO, IREF falling to zero in 10 ns or in 1 us fails the 1 % criterion
above in either mode.

Performance
-----------

Each figure is the worse of the two modes where no mode is named. The last
column gives the source: X for the extracted layout
(``signoff run signoff/upmixer.toml``, commit a088810) and M for the model,
from the ``model`` bench of the same run and, for OIP3, from
``make model-records`` on the same commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow
     - tt
     - fast
     - Unit
     - Source
   * - SSB conversion gain, low power
     - at least -3
     - 6.70
     - 6.46
     - 5.87
     - dB
     - X
   * - SSB conversion gain, high linearity
     -
     - 7.12
     - 7.80
     - 7.97
     - dB
     - X
   * - Output P1dB, high linearity
     - at least -4
     - -1.55
     - -0.67
     - 0.24
     - dBm
     - X
   * - Output P1dB, low power
     -
     - -6.40
     - -5.35
     - -4.88
     - dBm
     - X
   * - OP1dB step between modes
     - at least 3 (tt)
     - 4.85
     - 4.68
     - 5.11
     - dB
     - X
   * - OIP3, high linearity
     -
     - 8.14
     - 9.04
     - 10.02
     - dBm
     - M
   * - OIP3, low power
     -
     - 3.53
     - 4.37
     - 4.84
     - dBm
     - M
   * - Gain spread, 0.1 to 1.25 GHz IF
     - at most 2
     - 1.64
     - 1.33
     - 1.10
     - dB
     - X
   * - Largest gain rise toward higher IF
     - at most 0.1
     - 0.011
     - 0.003
     - 0.013
     - dB
     - X
   * - Rejection at 2.5 GHz IF
     - at least 5
     - 7.26
     - 6.48
     - 5.62
     - dB
     - X
   * - Rejection at 3.75 GHz IF
     - at least 12 (tt, stretch)
     - 13.88
     - 12.82
     - 11.60
     - dB
     - X
   * - LO-to-RF isolation, worst of 20 mismatch samples
     - at least 25 (tt)
     -
     - 28.0
     -
     - dB
     - X
   * - Largest V_CE to 3 dB past input P1dB
     - at most 1.6
     - 1.481
     - 1.501
     - 1.527
     - V
     - X
   * - Supply power, high linearity
     - at most 75 (tt)
     - 61.8
     - 70.2
     - 79.7
     - mW
     - X
   * - Supply power, low power
     -
     - 39.5
     - 45.2
     - 51.6
     - mW
     - X
   * - Model against transistors, conversion gain
     - at most 1
     - 0.20
     - 0.09
     - 0.08
     - dB
     - M and X

IF response
-----------

The IF low-pass sets the response. At the typical corner the gain falls
by 1.33 dB from 0.1 to 1.25 GHz, rising by no more than 0.003 dB, and the
gain at 2.5 GHz, where the DAC's second harmonic lands, is 6.48 dB below
that at 1.25 GHz. The lines below are the
model's long sweep, 500 tones from 10 MHz to 5 GHz, and the points are the
extracted transistors on the 50 MHz grid of ``if_response``.

.. figure:: plots/if_response.png

   Conversion gain against IF frequency at the typical corner. Points:
   extracted layout, -40 dBm a tone (``if_response``, commit a088810).
   Lines: model, -60 dBm a tone (``make model-records``, commit
   a088810). Drawn by ``python3 -m upmixer.plots
   build/signoff/upmixer/spec --records build/model/records``.

The model's sweep at every corner, with the transistor points of its own
fit runs at 0.5, 1.25 and 2.5 GHz, is in Model records, which
``make model-records`` generates.

Compression and OIP3
--------------------

Output P1dB is read on the extracted layout against the -30 dBm step,
with the drive stepped to at least 3 dB past input P1dB. OIP3 comes from
the model alone, two tones at 1.225 and 1.275 GHz, because a two-tone run
of 40 ns on the transistors is too long for CI. Note that the tanh fixes
the model's third-order term from the fitted compression point, so the
OIP3 is an estimate. It sits 9 to 10 dB above OP1dB, as a tanh predicts.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - tt
     - fast
     - Unit
     - Source
   * - Input P1dB, high linearity
     - -7.67
     - -7.48
     - -6.73
     - dBm
     - X
   * - Output P1dB, high linearity
     - -1.55
     - -0.67
     - 0.24
     - dBm
     - X
   * - Output P1dB, high linearity, model
     - -1.60
     - -0.74
     - 0.22
     - dBm
     - M
   * - OIP3, high linearity
     - 8.14
     - 9.04
     - 10.02
     - dBm
     - M
   * - Input P1dB, low power
     - -12.10
     - -10.81
     - -9.75
     - dBm
     - X
   * - Output P1dB, low power
     - -6.40
     - -5.35
     - -4.88
     - dBm
     - X
   * - Output P1dB, low power, model
     - -6.15
     - -5.37
     - -4.94
     - dBm
     - M
   * - OIP3, low power
     - 3.53
     - 4.37
     - 4.84
     - dBm
     - M

The model's OP1dB rows are from the ``model`` bench of the same sign-off run,
and its OIP3 rows are the estimates at -30 dBm a tone.

.. figure:: plots/compression.png

   Output power at 91.25 GHz against available IF power at the typical
   corner (extracted layout, commit a088810). Every step of the
   ``compression`` bench's grid was run for this plot in a scratch copy,
   since the bench runs only the steps its figures read. Drawn by the
   command above.

.. figure:: plots/model_linearity.png

   The model's compression and third-order products at the typical corner
   (``make model-records``, commit a088810).

LO isolation
------------

LO-to-RF isolation is run with the 20 fixed-seed mismatch samples at the
typical corner, untrimmed. The worst sample gives 28.0 dB against the
25 dB row, and without mismatch the core gives about 69 dB, so the leak is
set by mismatch. Note that the extraction merges the four Nx 2 devices of
each quad switch into one device, so the samples draw one quad mismatch
per switch instead of four, and the figure is pessimistic for the core as
drawn. With the quad split back into its sixteen devices in a copy of the
extracted netlist, the worst sample gave 30.2 dB (design notes, LO
isolation on the extracted core, which was run before the LO shunt and
tank changed). The LO drive at the quad bases is 0.29 to 0.44 V peak
differential over the corners and modes (``conversion``, lo_swing_lp_v and
lo_swing_hl_v).

Bias and headroom
-----------------

The collector-emitter limit of 1.6 V on a 2.6 V supply sets the bias
levels. The quad base level sits a PTAT drop below VCC, made by the LO
buffer's rsil loads and a tail current taken from a dVBE leg through the
same rsil. The dVBE leg runs its unit diode at the fixed mirrored IREF, so
the drop follows the resistor corner only through the logarithm of that
leg. The table gives the drop from ``conversion`` (figure quad_base_drop,
high-linearity mode) at the corners, and from ``make crossings`` at the
passives-against-transistors crossings (commit 45eac37).

.. list-table::
   :header-rows: 1

   * - Corner
     - Quad base drop (V)
   * - slow
     - 0.286
   * - tt
     - 0.358
   * - fast
     - 0.410
   * - ss transistors, bcs passives and bipolars, 2.2 V, -40 C
     - 0.259
   * - ff transistors, wcs passives and bipolars, 2.6 V, 85 C
     - 0.438

A 6 ohm feed at the balun centre tap lowers the quad collectors by 0.13 V
in high-linearity mode.

The hand budget below uses V_BE from the npn13G2 device tables
(``python3 -m upmixer.headroom``), a 0.34 V collector peak and a 0.22 V LO
peak per side. The simulated largest V_CE in the performance table, up to
3 dB past input P1dB in both modes, is the binding figure.

.. list-table::
   :header-rows: 1

   * - Case
     - V_CE (V)
   * - quad maximum, cold
     - 1.414
   * - quad maximum, hot
     - 1.462
   * - gm transistor cut off, hot, 2.6 V
     - 1.579
   * - gm transistor cut off, cold, 2.6 V
     - 1.594
   * - quad minimum, hot
     - 0.562
   * - LO buffer maximum, cold
     - 1.235

.. figure:: plots/npn13g2_ft_fmax.png

   fT and fmax of npn13G2 against collector current density, V_CE 1.2 V,
   self-heating on (``make tables``). fT peaks at 352 GHz near
   40 mA/um2 at 27 C.

Layout
------

The core is drawn from the kit's PCells by ``layout/draw_core.py``
(``make layout``). It is 238.9 by 156.0 um, and ``signoff run
signoff/core.toml`` on commit a088810 gives an area of 37 268 um2, zero DRC
errors and an LVS match. The gm pair sits directly under the quad in common
centroid, the LO buffer beside it, and the bias block below. Attach the
output balun at the top edge (outp, outn, vcc), the LO tank at the top edge
above the LO buffer (qbp, qbn), the LO network at the left edge (lip, lin,
vblo) and the IF network at the bottom edge (bgp, bgn, vbgm). The inductors
and the balun are not drawn. Note that the extraction gives capacitance
only, so the wire inductance and the resistance of the 0.6 um Metal3 LO
tracks (about 9 ohm end to end) are not simulated.

.. figure:: plots/core_layout.png

   The drawn core (``make layout-plot``).

Behavioural model
-----------------

``model/upmixer.va`` is a Verilog-A model of the top cell with the same
ports, for transmitter simulations where the transistors are too slow. It
holds three things:

- the IF port as r_if/2 from each pin to v_ifcm, and the IF low-pass from
  the port voltage to the gm base voltage as two integrators on internal
  nodes, with gain h_if, natural frequency f_if and Q q_if;
- conversion as g vsat tanh(v_base/vsat) times the LO switch
  tanh(v_LO/v_knee), with g and vsat for each mode, selected by MODE
  against 1.0 V;
- LO feedthrough as leak times v_LO for each mode, added to the output EMF,
  which drives RFOUT through r_out.

It draws i_lp or i_hl from VCC, terminates the LO port in r_lo, loads IREF
with r_iref and MODE with 100 kohm, and turns off below half of the
nominal IREF. It uses no event or delay functions, so OpenVAF compiles it
for ngspice.

The ``model`` bench fits it at each corner from the extracted transistors:
the IF network's AC response in both modes (the low-pass, off the
comparison frequencies), five drive steps a mode at 1.0 GHz IF (g at the
lowest step, vsat at input P1dB), and a run with the IF silent (LO leak,
LO port resistance). It then runs the model and the transistors at 0.5,
1.25 and 2.5 GHz IF, -30 dBm, in both modes. The largest difference in
conversion gain is the row model_agreement, at most 1 dB at every corner.
v_knee (50 mV) and r_out (50 ohm) are set, not fitted. The balun is not
modelled apart, because its response over the IF band is folded into g,
and the agreement row shows that it moves the gain by no more than the
row's figure. The fitted
parameters below are from ``make model-records`` on commit a088810.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - slow
     - tt
     - fast
   * - r_if
     - ohm
     - 118.32
     - 109.98
     - 101.89
   * - v_ifcm
     - V
     - 1.0343
     - 0.98618
     - 0.93169
   * - h_if
     -
     - 0.90821
     - 0.90125
     - 0.89346
   * - f_if
     - GHz
     - 1.5919
     - 1.7031
     - 1.8347
   * - q_if
     -
     - 0.69625
     - 0.68737
     - 0.67313
   * - g_lp
     -
     - 5.8634
     - 5.793
     - 5.5572
   * - vsat_lp
     - mV
     - 131.24
     - 145.65
     - 159.66
   * - g_hl
     -
     - 6.1507
     - 6.7578
     - 7.0738
   * - vsat_hl
     - mV
     - 212.46
     - 213.62
     - 227.82
   * - r_lo
     - ohm
     - 73.917
     - 83.674
     - 93.13
   * - leak_lp
     -
     - 0.00026117
     - 0.00031575
     - 0.00040757
   * - leak_hl
     -
     - 0.00041454
     - 0.00071195
     - 0.0010198
   * - r_iref
     - kohm
     - 11.155
     - 10.595
     - 10.026
   * - i_lp
     - mA
     - 17.954
     - 18.825
     - 19.846
   * - i_hl
     - mA
     - 28.083
     - 29.238
     - 30.645

The model card of each corner gives the same values in SI units (f_if in
Hz, vsat in V, r_iref in ohm, currents in A). To use the model, compile it
and load it in ngspice:

::

   make model                 # openvaf model/upmixer.va -o build/model/upmixer.osdi

   * in .spiceinit, or as pre_osdi in a control section
   osdi build/model/upmixer.osdi

   NMIX ifp ifn lop lon rfout iref mode vcc gnd mixer
   .model mixer upmixer_va r_if=... (the card of your corner)

Each fit also writes its card as ``model_card.spice`` in the bench's run
folder. The model holds at the fit's conditions: 3 dBm LO, 100 uA IREF and
the corner's supply. It does not follow the LO level, the IREF value or the
supply within a corner, and it has no noise, no AM-to-PM conversion and no
output match other than r_out.

I/Q up-converter
----------------

``upmixer_iq`` is an image-reject up-converter built from the mixer's
blocks. Two channels, each an IF network, a gm pair and a quad, share one
LO buffer. The buffer drives a two-stage RC polyphase split in rppd and
cap_cmim from a centre-tapped lumped tank, whose centre tap takes the
buffer's DC from VCC through a 28 ohm rsil. The quads' collectors join at
one balun, so the upper sidebands add and the lower sidebands cancel. Drive
the Q port 90 degrees ahead of the I port for the upper sideband. A
current-steering trim DAC per channel steers a constant 2.2 mA between its
quad's two emitter nodes, so the codes TI and TQ move the LO feedthrough
along the two LO axes without changing the quads' bias. Each DAC has
three thermometer-coded segments of 64 units under its top two bits and
binary units of 1 to 32 under the rest, and both take their cascode gates
and unit reference from one bias mirrored from the IREF diode. A second gm
replica beside the bias block feeds the shared VBGM, and VBLO sits 0.5 V
below VCC so that the buffer's larger swing stays within 1.6 V of V_CE.

The I/Q core ``iq_core`` is not drawn yet. Its figures below come from its
schematic with estimated wire loads, in the whole run of ``.ci/run`` on a
clean clone of commit a088810 (``signoff run signoff/upmixer.toml``,
SIGNOFF PASS), from the ``iq_conversion``, ``iq_compression``, ``trim``,
``trim_dac`` and ``iq_powerup`` benches. Each quad switch device takes its
base through a 3.1 ohm resistor of its own, so that the drawn core keeps
four mismatch draws a switch.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - Upper-sideband gain, low power (dB)
     - 9.88
     - 10.50
     - 8.97
     - at least 0
   * - Upper-sideband gain, high linearity (dB)
     - 11.49
     - 11.07
     - 11.34
     -
   * - Image, worse mode (dB)
     - 38.8
     - 44.2
     - 44.5
     - at least 30
   * - Image, worst of 20 mismatch samples (dB)
     - 28.8
     -
     -
     - at least 25
   * - Image with both DACs at full scale of either sign (dB)
     - 38.6
     -
     -
     - at least 30
   * - Supply power, high linearity (mW)
     - 136.5
     - 120.1
     - 155.6
     - at most 150 at tt
   * - Quad LO drive, worse mode (V peak differential)
     - 0.30
     - 0.25
     - 0.36
     -
   * - OP1dB upper sideband, high linearity (dBm)
     - 2.40
     - 1.29
     - 3.26
     - at least -4
   * - OP1dB upper sideband, low power (dBm)
     - -2.56
     - -3.12
     - -2.27
     -
   * - Largest V_CE to iP1dB + 3 dB, every code (V)
     - 1.494
     - 1.514
     - 1.493
     - at most 1.6
   * - LO isolation untrimmed, worst of 20 samples (dB)
     - 29.8
     -
     -
     - at least 25
   * - LO isolation trimmed, worst of 20 samples (dB)
     - 62.1
     -
     -
     - at least 50
   * - LO isolation at -40 and 85 C, trimmed at 27 C, worst of 20 (dB)
     - 51.3
     -
     -
     - at least 40
   * - Trim range, one axis at full scale, below the LO port (dB)
     - 17.9
     - 19.1
     - 17.5
     - at most 20
   * - Trim DAC largest DNL (LSB)
     - 0.003
     - 0.004
     - 0.005
     - at most 1
   * - Trim DAC largest DNL, worst of 20 samples (LSB)
     - 0.28
     -
     -
     - at most 1

Mismatch samples run at the typical corner only. The trim search solves
one code pair a mode from the middle code and one step of 127 codes on
each axis, measures there, takes one Newton step and keeps the better.
Over the 20 samples the trimmed isolation is 62.1 to 70.5 dB and
the drifted one 51.3 to 62.0 dB. The trim DAC's full scale is
plus or minus 2.19 mA of difference current in 255 steps of 17.2 uA,
read at the quad emitters of ``iq_core``, and the middle code leaves half
a step. The trim lines drive only LV devices, and the trim register drives
every bit and segment as a true and a complement line.

I/Q power-up
~~~~~~~~~~~~

VCC, VDDD and IREF may arrive in any order, and IREF may be late or
absent. Until IREF flows, the bias block holds the gm, LO tail and PTAT
bases at ground, as in the single mixer, and the I/Q core's tail hold
keeps the LO tail held for about 200 ns more, until VBLO has fallen, and
then the gm bases until the quad bases have dropped. ``iq_powerup`` at the fast corner gives, over every order
and both modes:

.. list-table::
   :header-rows: 1

   * - Figure
     - Fast corner
     - Limit
   * - Largest V_CE of any npn13G2, IREF with or before VCC (V)
     - 1.324
     - at most 1.6
   * - Largest current above 1.6 V of V_CE, share of operating current (%)
     - 0.016
     - at most 1
   * - Supply current, IREF absent (uA)
     - 6.98
     - at most 100
   * - Either trim DAC's current, IREF absent (uA)
     - 0.397
     - at most 1
   * - Largest V_GS, V_DS or V_GD of an LV MOS, every order and codes 0, 128 and 255 (V)
     - 1.303
     - at most 1.32

Crossings
~~~~~~~~~

``make crossings`` runs the I/Q benches at six crossings of the corner
ranges: cold_high (slow corner at 2.6 V), hot_low (fast corner at 2.2 V),
ss_bcs and ff_wcs (passives and bipolars against the MOS process), and
slow_hot and slow_hot_high (slow corner at 85 C, at 2.2 and 2.6 V), each
with the trim supply of its side. Every row holds there on the schematic
but two. The trim range is 22.00 to 22.12 dB below the LO port, against at
most 20 dB, at the three crossings where the wcs bipolars run hot and the
quads see about 0.2 V of LO drive. That range still cancels any leak that
meets the 25 dB untrimmed row. At slow_hot_high the power-up with VDDD
absent puts 1.336 V across an LV keeper of the I DAC, against at most
1.32 V. The lowest low-power gain of
the crossings is 5.58 dB (ff_wcs), the lowest high-linearity OP1dB
1.65 dBm (ff_wcs) at the first four and -2.15 dBm at slow_hot, and the
largest V_CE 1.530 V (ss_bcs). The design notes give the whole table
(section Crossings of the I/Q benches).

Verification time
~~~~~~~~~~~~~~~~~

Every figure in this datasheet that names the whole run comes from one
run of ``.ci/run`` on a clean clone of commit a088810: the tests, the
sign-off of the mixer at the three corners with its mismatch samples and
faults, and the drawn core's DRC and LVS. It took 2023 s on 8 cores and
263.2 CPU-minutes in all processes, over the budget of 200, so about
132 minutes on 2 such cores. The same benches took 197.8 CPU-minutes at
commit c78ce37, on the machine that ran it (design notes, CPU-minutes per
bench).
