Design review
=============

The plan of the mixer was reviewed before any circuit work by reviewers who
had only the requirements and the plan. Each finding below was shown with a
concrete failing case, and the plan was fixed before the first circuit was
drawn. A second reading of the plan added the case R11. No limit of the
specification was eased.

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
       vce_max). The crossings cold at 2.6 V and hot at 2.2 V are not run
       yet. They are run with the other crossings when the corners are
       closed, and stand in the pending list until then.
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
     - The keep-alive is mirrored from IREF, VBGM has a 50 kohm path to
       ground, and the datasheet requires IREF whenever VCC is above 1 V.
     - ``powerup`` at the fast corner with IREF ramped with the supply,
       absent and 1 us late, every V_CE logged (rows powerup_vce,
       powerup_no_reference)
   * - DR10
     - medium
     - An rsil termination falls to 34 ohm per leg at the slow corner and
       cold, and 2.5 GHz rejection drops to 4.9 dB.
     - The termination is rppd.
     - ``if_response`` at every corner. The passives-against-transistors
       crossings are not run yet. They are run when the corners are closed,
       and stand in the pending list until then.
   * - R11
     - high
     - Every binding row sits in a configuration that simulates the
       schematic core. A drawn core with unequal LO wiring could pass DRC,
       LVS and its own row while the isolation bench still runs the
       symmetric schematic.
     - Once the core is drawn, every mixer bench includes the core
       extracted from the current GDS and fails when that netlist is
       missing or the schematic core is loaded.
     - Not built yet, because the core is not drawn. The rule stands in the
       pending list under the layout item and is built with the drawn core.
