Design review
=============

The plan of the mixer was reviewed against the requirements before any
circuit work. Each finding below was shown with a concrete failing case, and
the plan was fixed before the first circuit was drawn. A second reading of
the plan added the case R11, and a review of the first circuit added R12 to
R16. A review of the drawn core and the model added R17 to R20, and the plan
of the I/Q up-converter was reviewed in the same way (IQ1 to IQ5). A review
of the I/Q first cut, and of the plan for drawing its core and cutting the
CI's time, added R21 to R24 and IQ6 to IQ10. IQ7 concerns the drawing of
the split and stays on the open list until the I/Q core is drawn. No limit
of the specification was eased.

The last column names the bench or run that covers each finding. Benches are
run by ``signoff run signoff/upmixer.toml`` in CI at the typical, slow and
fast corners unless a row names fewer.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - The gain budget used 400/pi^2 for a floating differential load (the
       correct factor is 100/pi^2) and left the npn13G2 emitter resistance
       out of G, so low-power gain came out at -3.1 to -5.5 dB.
     - Budget rewritten. Gain is recovered through G (Nx 10 per side,
       3 ohm external RE, 5 and 10 mA per side) and not through R_L.
     - ``conversion`` at every corner, both modes (rows function_tt,
       function, cg_lp)
   * - DR2
     - high
     - A fixed rsil drop for the quad base level moves only 1.12 times
       between the resistor corners, so the cut-off gm transistor reached
       1.62 to 1.65 V at the fast corner.
     - The LO buffer tail is PTAT from a dVBE leg and its loads are rsil, so
       the drop is PTAT and independent of the resistor corner. The shared
       gm emitter resistor is switched with the mode.
     - ``compression`` at all corners, both modes, to iP1dB + 3 dB (row
       vce_max), and the block benches at the crossings cold at 2.6 V and
       hot at 2.2 V (``make crossings``, recorded in the design notes)
   * - DR3
     - high
     - The collector swing counted only the upper sideband. Both sidebands
       reach the collectors, and quad V_CE reached 1.62 to 1.76 V at the
       slow corner.
     - The swing budget uses the double-sideband envelope, R_L stays at
       50 ohm, and compression is current-limited.
     - ``compression``, V_CE of every quad transistor (row vce_max)
   * - DR4
     - medium
     - High-linearity OP1dB was near -3 dBm at 8 mA per side.
     - 10 mA per side in high-linearity mode, quad sized to switch it.
     - ``compression`` at every corner (row op1db_hl)
   * - DR5
     - medium
     - A 125 pH LO tank resonates the real quad base capacitance near
       60 GHz and halves the quad drive.
     - The tank is sized from the quad capacitance in both modes.
     - ``conversion`` prints the quad base swing in both modes
       (lo_swing_lp_v, lo_swing_hl_v)
   * - DR6
     - high
     - A 10 ns window puts the 1.25 GHz tone on half a bin, so flatness and
       rejection read wrong by several dB.
     - The IF sweep uses a 50 MHz grid (20 ns window). The 3.75 GHz tone is
       measured in a run of its own, apart from the 1.25 GHz tone.
     - ``tests/test_measure.py`` (multitone on the 50 MHz grid, half-bin
       window refused), then ``if_response``
   * - DR7
     - medium
     - A DC-coupled LO port lets a ground-referenced source pull VBLO to
       ground, and the LO buffer turns off.
     - The LO port is AC-coupled on chip with cap_cmim.
     - ``conversion`` drives the LO from a ground-referenced source and
       prints the buffer tail current (row lo_tail_grounded_source)
   * - DR8
     - medium
     - A pMOS mode leg driven from MODE conducts at 0 V or open, so an open
       pin would select high linearity.
     - The mode legs are hv nMOS switches gated by MODE, with a 100 kohm
       rhigh pull-down on the pin.
     - ``mode_pin``, gm current with MODE at 0 V, open and VCC (rows
       mode_low, mode_open, mode_high)
   * - DR9
     - medium
     - With IREF absent or late, a resistor keep-alive pulls current through
       the quad while the gm bases float, and a gm transistor sits at 1.6
       to 1.9 V with its base open.
     - The keep-alive is mirrored from IREF and VBGM has a 50 kohm path to
       ground. R12 replaced the requirement that IREF be present whenever
       VCC is above 1 V.
     - ``powerup`` at the fast corner with IREF ramped with the supply,
       absent and 1 us late, every V_CE logged (rows powerup_vce,
       powerup_no_reference)
   * - DR10
     - medium
     - An rsil termination falls to 34 ohm per leg at the slow corner and
       cold, and 2.5 GHz rejection drops to 4.9 dB.
     - The termination is rppd.
     - ``if_response`` at every corner, and at the passives-against-
       transistors crossings (``make crossings``, recorded in the design
       notes)
   * - R11
     - high
     - Every binding row sits in a configuration that simulates the
       schematic core. A drawn core with unequal LO wiring could pass DRC,
       LVS and its own row while the isolation bench still runs the
       symmetric schematic.
     - ``signoff/upmixer.toml`` names the drawn core as the layout of
       ``upmixer_core``, so signoff drops the decks' copies of the
       schematic core and simulates the netlist extracted from the current
       GDS in every row. A missing layout or a failed match fails the run.
     - Every row of ``signoff run signoff/upmixer.toml``, which reports
       the configured (extracted) netlist for each figure
   * - R12
     - high
     - With IREF absent or 1 us late at the fast corner, nothing pulled
       the quad bases down, the gm pair sat at 2.2 V with 50 kohm from base
       to ground, and the ``powerup`` rows read only the case with IREF
       present.
     - The bench logs every collector current beside its V_CE. The PTAT
       device is cascoded, a detector on the IREF mirror holds the gm,
       tail and PTAT bases at ground through hv nMOS switches until IREF
       flows, the gm bases are released about 200 ns later, and a 200 uA
       keep-alive sink sets the LO buffer's emitters before the tail
       starts.
     - ``powerup`` at the fast corner, both modes, IREF with the supply,
       absent and late (rows powerup_stress_present, powerup_stress_late,
       powerup_stress_absent, powerup_no_reference), and at the four
       crossings in ``make crossings``
   * - R13
     - medium
     - The gm emitter resistors carried about 1.7 mA per um of width and
       the shared one up to 2.5 mA/um, and the rsil model warned of its
       default jmax.
     - Every resistor and the 10 to 20 mA wires are sized to the current
       limits of the SG13G2 Process Specification (sections 2.8, 2.9 and
       2.15). The figures are in the design notes.
     - LVS of the drawn core (``signoff run signoff/core.toml``), which
       compares every resistor's width and length
   * - R14
     - high
     - IF flatness, 2.5 GHz rejection, LO isolation and V_CE had thin
       margins on the schematic, and the worst of 20 LO isolation samples
       sits well below the median.
     - Forty Nx 1 gm devices with their own emitter resistors and sixteen
       Nx 2 quad devices average the kit's per-instance mismatch. The
       design target is 30 dB in the worst of the 20 locked samples on the
       extracted core.
     - ``isolation`` with 20 samples and ``if_response`` at every corner
       on the extracted core
   * - R15
     - medium
     - ``compression`` ran 30 transients in one ngspice process, about
       6.5 min a corner.
     - ``compression`` and ``powerup`` are command benches that run one
       ngspice deck a mode side by side.
     - The wall time of ``signoff run signoff/upmixer.toml``, given in the
       README
   * - R16
     - low
     - The datasheet said that the quad base drop does not follow the
       resistor corner, and the mode switch's comment gave 2 ohm on.
     - The datasheet gives the drop at the corners and crossings from the
       ``conversion`` bench (figure quad_base_drop), and the comment gives
       the switch's 9 ohm.
     - ``conversion`` at every corner and at the crossings
   * - R17
     - medium
     - CI took 161 CPU-minutes and 26 minutes on 8 cores, and
       ``if_response`` ran about 20 minutes a corner in one ngspice process.
       A machine with fewer cores would take far longer, and the I/Q benches
       add as much again.
     - ``if_response`` is a command bench that runs each mode's band
       multitone and 3.75 GHz tone as processes of their own, side by side.
       CPU-minutes per bench are recorded in the design notes.
     - The CPU-minutes table in the design notes (``make cputime`` after a
       whole run) and the CI wall time
   * - R18
     - low
     - The core drawing script and the bias block script each drew their
       own rectangles, vias and stacks, so the I/Q core would have been a
       third style.
     - Both scripts draw with one module of primitives, and the quad, gm
       pair, LO buffer and bias block placements take a parent cell and an
       origin, so the I/Q core can reuse them.
     - An XOR of the core drawn before and after (no differing shape), an
       identical extracted netlist, and ``signoff run signoff/core.toml``
   * - R19
     - low
     - The layout picture's port labels overlapped (``outp`` and ``outn``,
       ``bgn`` and ``bgp``).
     - Each label is placed outside the nearest edge of the outline with a
       leader line, and labels that would collide are spread along the edge.
     - The layout picture in the datasheet
   * - R20
     - low
     - The differential nets of the drawn core match within 0.6 fF, but the
       LO inputs do not (lip 8.1 fF, lin 6.0 fF). The I/Q split works on the
       buffer's differential output, so the imbalance would reach the split.
     - The I/Q core's drawing mirrors every LO net.
     - Extracted capacitances of the I/Q core's LO nets, once it is drawn
       (not drawn yet, listed in the open items)
   * - IQ1
     - high
     - An RC-CR split in rsil moves omega R C by -2.0 to +1.4 dB over
       temperature, and the quads do not limit hard at 90 GHz, so the image
       would be 22 to 25 dB against the 30 dB row.
     - The split is built from rppd and cap_cmim, and the buffer drives it
       from a centre-tapped tank. The quad bench gave 0.25 to 0.7 dB of
       gain per dB of drive, so slope times the one-stage split's 1.4 to
       1.8 dB corner error exceeded 0.25 dB, and the split is a two-stage
       polyphase with poles at 77.5 and 104 GHz.
     - ``iq_conversion`` at every corner and at the crossings, and
       ``make quad-drive`` (results in the design notes)
   * - IQ2
     - high
     - A DAC that adds current to one side of one quad raises that quad's
       base capacitance by about 2 fF/mA and bends the split's 90 degrees,
       so the image would fall to about 24 dB in the trimmed state.
     - Current-steering DACs with a constant sum, so only the difference
       moves.
     - ``iq_conversion`` at the middle code and with both DACs at full scale
       of either sign (row iq_image_full_scale)
   * - IQ3
     - high
     - Cascodes gated from VDDD (1.08 V at slow and cold) would leave the
       DAC's sources in triode, so full scale would follow VDDD.
     - Cascode gates on an IREF-derived bias on the VCC side, with 1.2 V
       only on LV devices.
     - ``trim_dac`` at every corner (VDDD 1.08 and 1.32 V)
   * - IQ4
     - medium
     - The trim search as first written (400 transients) would have taken
       200 to 400 CPU-minutes on the extracted core.
     - Five runs a mode of 0.5 ns, drift at the kept codes: 14 runs a
       sample, with CPU-minutes per bench recorded.
     - The CPU-minutes table in the design notes and the CI wall time
   * - IQ5
     - medium
     - A binary DAC with 3 to 4 % unit mismatch has a DNL sigma of about
       0.4 LSB at the major step, and merged parallel devices make the
       largest bit one mismatch draw.
     - Thermometer-coded top segments, units sized for about 1 % mismatch
       and kept as separate instances, and a DNL row on 20 mismatch
       samples.
     - ``trim_dac`` at every corner and on 20 samples (rows iq_dac_dnl and
       iq_dac_dnl_mismatch)
   * - R21
     - medium
     - The corners of the crossings carried no trim supply, so no I/Q bench
       could run at a crossing, and the split's balance, the DAC's headroom
       and the V_CE table were unchecked there.
     - Each crossing takes the trim supply of its side, 1.08 V with 2.2 V
       and 1.32 V with 2.6 V.
     - ``make crossings`` with ``iq_conversion``, ``iq_compression``,
       ``trim``, ``trim_dac`` and ``iq_powerup`` (table in the design
       notes, Crossings of the I/Q benches)
   * - R22
     - low
     - The plan gives each quad at least 0.3 V peak differential at the
       slow corner, and the design gives 0.26 V in high-linearity mode,
       where the quads switch least and their gain follows the drive most.
     - The drive stays. Gain follows it by about 0.5 dB per dB, but the
       image does not, because both quads see the same drive, and every
       figure keeps a wide margin over the LO port's range.
     - ``make quad-drive`` and ``iq_conversion`` at the slow corner with
       the LO port at 2, 3 and 4 dBm (design notes, Quad drive at the slow
       corner)
   * - R23
     - medium
     - No power-up of the I/Q had run in any order of VCC, VDDD and IREF,
       and the raised VBLO releases the LO tail closer to its V_CE limit
       than in the single mixer. The first I/Q power-up gave 7.15 % of
       stress with VCC first.
     - A tail hold releases the LO tail about 200 ns after the bias block,
       once IREF is present, and the gm bases on a second delay after the
       tail, since at the 2.6 V crossings the gm pairs otherwise conducted
       first (11.3 % of stress at ff_wcs).
     - ``iq_powerup`` at the fast corner in every order (rows
       iq_powerup_vce to iq_powerup_lv) and at the crossings (design
       notes, I/Q power-up and the LO tail hold)
   * - R24
     - high
     - The whole CI took about 388 CPU-minutes, about 195 minutes on a
       2-core machine against CI's 120.
     - A budget of 200 CPU-minutes for the whole CI: the DAC without
       logic, compression steps searched from each corner's input P1dB,
       the LO runs ended once settled, the IF band on a 100 MHz grid,
       shorter single conversion and model runs, each shown not to move a
       figure by more than 0.05 dB.
     - The CI's own CPU-minute total and ``make cputime``: 197.8
       CPU-minutes and 1528 s on 8 cores for the whole run of commit
       c78ce37 (design notes, CPU-minutes per bench)
   * - R25
     - medium
     - With the slow bipolars hot, high-linearity OP1dB was -4.20 dBm.
     - A 700 ohm, 0.5 um shunt, a 37 pH LO tank and a 6 ohm centre-tap
       feed.
     - ``compression`` at slow_hot and slow_hot_high (``make crossings``)
   * - R26
     - medium
     - The datasheet let IREF go while VCC is up. The gm pair then conducts
       above 1.6 V of V_CE.
     - The datasheet and README ask for IREF while VCC is up, and for VCC
       to go before or with IREF.
     - Documents only
   * - IQ6
     - high
     - The extraction merges each quad switch's four Nx 2 devices into one
       Nx 8, and the kit draws its area mismatch per instance, so each
       sample draws one error a switch instead of four.
     - The I/Q core's quad gives every device a 3.1 ohm base resistor of its
       own, so that no two devices share all their nets.
     - ``iq_conversion`` on the 20 samples with each switch as one Nx 8
       device (worst image 25.78 dB) and with the base resistors (28.82 dB),
       design notes, Merged quad devices. The extracted device count comes
       with the drawn I/Q core.
   * - IQ8
     - high
     - ``trim_dac`` included the DAC's cells itself, with the quad emitters
       at a fixed voltage, so its rows would stay on the schematic after
       ``iq_core`` is drawn, and no crossing had an emitter level.
     - ``trim_dac`` is a DC bench on ``iq_core``, with the quads steered by
       a DC base difference. The units' source rail and its drop come with
       the drawn core.
     - ``trim_dac`` at every corner, on 20 samples and at the crossings
       (rows iq_dac_dnl and iq_dac_dnl_mismatch)
   * - IQ9
     - medium
     - At a full-scale code the off side of a DAC floated under its cascode
       to about 1.36 V at the fast corner, past the LV rating across its
       off switches.
     - One keeper unit a side holds each side near 1.1 V.
     - ``iq_powerup`` reads every LV MOS in every power-up order and at
       codes 128, 0 and 255 (row iq_powerup_lv)
   * - IQ10
     - medium
     - The cheapest savings pass a 0.05 dB test on gain yet change what the
       trim rows mean, and no floor run of the trimmed figure was
       recorded.
     - Every saving comes with a recorded run, and the three worst trimmed
       samples ran again at ``reltol=1e-5`` and half the step. The DAC
       stays transistors in every RF bench.
     - The records in the design notes (Floor of the trimmed figures and
       the notes on each saving)
