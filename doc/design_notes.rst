Design notes
============

Each note records a design failure met while building the mixer, with its
cause and the fix. Figures name the run that made them. Figures are from
the schematic, simulated by ``signoff sim signoff/upmixer.toml BENCH
--corner tt`` with ``--schematic`` or before the core was drawn, unless a
note says that they come from the extracted layout or another corner.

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
The resistor was redrawn 0.5 um wide and the drop was 0.70 V at 0.5 mA.
It is now two 1 um halves in series, for the contact current limit (see
Current density below).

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

LO isolation short of the 30 dB design target
---------------------------------------------

The design target on the extracted core is 30 dB in the worst of the 20
locked samples, 5 dB over the row, because leakage from random mismatch is
close to Rayleigh-distributed and the worst of 20 sits far below the median.
With ten Nx 1 gm devices a side (30 ohm each) and the quad split into
sixteen Nx 2 devices, the ``isolation`` bench gave 26.7 dB in the worst
sample (high-linearity mode).

To find the dominant leak, one device at a time was made 10 % larger in a
copy of the nominal deck (high-linearity mode, no mismatch otherwise). One
gm device gave 47.8 dB, one quad device 58.8 dB, and one LO buffer device
no measurable leak. Summed in power over the instances, the gm pair gives
about 35 dB at one sigma and the quad about 47 dB, so the gm pair's current
offset, commuted by the quad, dominates. Its input-referred offset does not
depend on the emitter degeneration, only on the number of instances.

Each side is now twenty Nx 1 devices with their own 60 ohm emitter
resistors, which keeps G and the device count of the quad unchanged. The
same run gave 33.4 dB in the worst sample, and 32.3 dB after the bias
changes below.

Note that signoff's extraction writes the four parallel Nx 2 devices of
each quad switch as one Nx 8 device, so the samples on the extracted core
draw one area per switch instead of four. The quad then leaks about 6 dB
more than drawn, and the figure on the extracted core is pessimistic.

Stress at power-up with a late reference
----------------------------------------

The ``powerup`` bench now logs every collector current beside its V_CE and
prints the largest current carried above 1.6 V as a share of the device's
operating current. With IREF 1 us after the supply at the fast corner, the
first version gave 61 % in the PTAT device, 13 to 16 % in the LO buffer
tail and 1.1 % in the gm pair (high-linearity mode). Each device started
to conduct while its collector still sat at its unbiased level near VCC.

- The PTAT device's collector was the diode of a pMOS mirror, which sits
  one threshold below VCC until current flows. An hv nMOS cascode, biased
  one V_GS over the unit diode, now holds it near V_BE.
- Without IREF the bases of the gm pair, the LO tail and the PTAT device
  had 50 kohm or less to ground at all. A detector (an 80 kohm rhigh
  against a mirror of the IREF diode) now holds them at ground through hv
  nMOS switches until IREF is above about 30 %. The switches are 184 ohm
  at the fast corner and 153 ohm at the slow one, so the gm bases see
  0.23 kohm (with the IF network's 50 ohm) and the tail and PTAT bases
  0.18 kohm.
- The gm bases are released through a 200 kohm and 0.6 pF delay, about
  200 ns after the others, so the quad bases have dropped before the gm
  pair conducts.
- The LO buffer's emitters floated one small V_BE below VBLO with the tail
  off, so the tail's collector sat 0.8 V above its operating level. A
  200 uA keep-alive sink mirrored from IREF now sets them before the tail
  starts.

The ``powerup`` bench then gave 0.003 % or less in every case and both
modes at the fast corner, and at the four crossings.

gm current set low by its own base current
------------------------------------------

After the split into forty devices the pair carried 8.9 mA in low-power
mode instead of 10 mA. The replica diode shares VBGM with the forty gm
bases, so their base current is taken from the replica's mirror current.
The mirror now gives 0.275 mA, of which the pair's base current takes a
tenth, and ``mode_pin`` gives about 10 and 20 mA.

Gain lost to the first drawing
------------------------------

The first drawing of the core placed the gm pair in two modules below the
quad and ran the quad bases about 100 um to the left edge, where the LO
tank attaches. Extracted, it put 119 fF on each gm collector net, 57 fF on
each quad base and 44 fF on each quad collector, against the 6 to 10 fF
that the schematic had estimated. ``conversion`` at the typical corner on
that extracted core gave 1.42 dB in low-power mode and 0.88 dB in
high-linearity mode, and the quad drive fell to 0.18 V.

The core was drawn again with the gm pair directly under the quad, the RF
nets on TopMetal1 and TopMetal2 away from other metal, the LO buffer beside
the quad and the quad base ports at the top edge above it. ``python3
layout/wiring.py`` gives 40.5 and 41.2 fF on the gm collectors, 24 fF on
the quad bases, 18 fF on the quad collectors and 39 fF on the gm bases.
The area fell from 51 200 to 37 300 um2.

The LO tank and the balun's primary capacitor were then tuned on copies of
the ``conversion`` deck with the extracted core at the typical corner. The
best gain came with a 40 pH tank and 18 fF across the primary, where the
schematic had needed 60 pH and 32 fF. ``signoff sim signoff/upmixer.toml
conversion --corner tt,slow,fast`` on the extracted core of commit c1d3b40
gave 6.04 dB (tt), 6.04 dB (slow) and 5.71 dB (fast) in low-power mode.

An earlier sweep on the schematic had moved the tank from 60 to 45 pH,
because the 5 um rsil loads that the current limit asks for (see below)
and the split quad had lowered the quad drive at the slow corner to
0.21 V.

LO isolation on the extracted core
----------------------------------

``isolation`` with the 20 locked samples on the extracted core of commit
c1d3b40 gave 28.6 dB in the worst sample, against 32.3 dB on the schematic.
The row is met, but the 30 dB design target is not. Without mismatch the
extracted core gives 69 dB, so the drawing adds no systematic leak. The
difference comes from the extraction, which writes the four parallel Nx 2
devices of each quad switch as one Nx 8 device and so draws one mismatch
per switch instead of four, and from the other draw order of the samples.
The figure is therefore pessimistic for the quad as drawn. A copy of the
extracted netlist with each merged device split back into its four Nx 2
devices, simulated through signoff's ``extracted`` key in a scratch
configuration (``isolation`` at the typical corner, the 20 locked samples,
commit b452a32), gave 30.2 dB in the worst sample, which meets the design
target.

Compression bench time on the extracted core
--------------------------------------------

On the extracted core one drive step of ``compression`` took about 1.4 min,
so a mode of 16 steps took about 22 min a corner even with the modes side
by side. The figures of the 4 ns steps, read over the first two IF periods
after 0.8 ns instead of 1.6 to 4.0 ns, agreed within 0.003 dB at every
step of both modes (extracted core, typical corner). The steps now end at
2.4 ns, and each mode has 11 or 12 steps, still past input P1dB + 3 dB.

Power-up current read on the wrong device
-----------------------------------------

The extraction renumbers the two LO tail devices, so the first extracted
``powerup`` run bounded the tail current by the LO buffer pair's. The pair
also carries the 200 uA keep-alive sink, which flows before the tail
starts, and the bound reported 1.42 % above 1.6 V at the fast corner. The
tail current is now read across its emitter resistor, and the same run
data gave 0.003 %.

Crossings of the corner ranges
------------------------------

The locked corners pair low supply with cold and high supply with hot, and
move the passives and bipolars with the MOS process. ``make crossings``
runs the block benches at six crossings: cold_high (slow corner at
2.6 V), hot_low (fast corner at 2.2 V), ss_bcs (ss MOS with bcs resistors,
capacitors and bipolars, 2.2 V, -40 C), ff_wcs (ff MOS with wcs passives
and bipolars, 2.6 V, 85 C), and slow_hot and slow_hot_high (the slow
corner at 85 C, at 2.2 and 2.6 V). The run below is ``python3 -m
upmixer.crossings mode_pin powerup conversion compression if_response``
on the extracted core of commit 45eac37, 30 runs in 43 min on 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Figure
     - Limit
     - cold_high
     - hot_low
     - ss_bcs
     - ff_wcs
     - slow_hot
     - slow_hot_high
   * - mode_pin
     - mode_low
     - gm_case0_ma
     - at most 14
     - 10.141 met
     - 9.6427 met
     - 9.8786 met
     - 9.3915 met
     - 9.0116 met
     - 9.2686 met
   * - mode_pin
     - mode_open
     - gm_case1_ma
     - at most 14
     - 10.141 met
     - 9.6427 met
     - 9.8786 met
     - 9.3915 met
     - 9.0116 met
     - 9.2686 met
   * - mode_pin
     - mode_high
     - gm_case2_ma
     - at least 14
     - 20.352 met
     - 19.599 met
     - 20.019 met
     - 18.803 met
     - 17.809 met
     - 18.527 met
   * - powerup
     - powerup_vce
     - vce_powerup_present_v
     - at most 1.6
     - 1.3165 met
     - 1.1318 met
     - 1.2096 met
     - 1.3751 met
     - 1.3668 met
     - 1.3713 met
   * - powerup
     - powerup_stress_present
     - stress_present_pct
     - at most 1
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - powerup
     - powerup_stress_late
     - stress_late_pct
     - at most 1
     - 0.0037119 met
     - 0.0026443 met
     - 0.00036885 met
     - 0.090702 met
     - 0.0035914 met
     - 0.22188 met
   * - powerup
     - powerup_stress_absent
     - stress_absent_pct
     - at most 1
     - 0.0037099 met
     - 0.0026441 met
     - 1.3549e-05 met
     - 0.004066 met
     - 0.0035893 met
     - 0.0041206 met
   * - powerup
     - powerup_no_reference
     - idd_powerup_absent_ua
     - at most 100
     - 2.765 met
     - 1.7085 met
     - 1.8453 met
     - 3.4772 met
     - 2.4618 met
     - 2.954 met
   * - conversion
     - function_tt
     - cg_min_db
     - at least -3
     - 6.879 met
     - 5.7197 met
     - 9.1331 met
     - 3.2046 met
     - 2.9878 met
     - 3.1489 met
   * - conversion
     - function
     - cg_min_db
     - at least -3
     - 6.879 met
     - 5.7197 met
     - 9.1331 met
     - 3.2046 met
     - 2.9878 met
     - 3.1489 met
   * - conversion
     - cg_lp
     - cg_lp_db
     - at least -3
     - 6.879 met
     - 5.7197 met
     - 9.1331 met
     - 3.2046 met
     - 2.9878 met
     - 3.1489 met
   * - conversion
     - power_hl
     - power_hl_mw
     - at most 75
     - 75.936 missed
     - 65.241 met
     - 65.559 met
     - 71.52 met
     - 57.674 met
     - 70.63 met
   * - conversion
     - cg_lp_stretch
     - cg_lp_db
     - at least 2 (stretch)
     - 6.879 met
     - 5.7197 met
     - 9.1331 met
     - 3.2046 met
     - 2.9878 met
     - 3.1489 met
   * - conversion
     - lo_tail_grounded_source
     - lo_tail_lp_ma
     - at least 3
     - 5.8731 met
     - 6.9568 met
     - 6.7195 met
     - 5.7129 met
     - 5.5095 met
     - 5.6743 met
   * - compression
     - op1db_hl
     - op1db_hl_dbm
     - at least -4
     - -1.1456 met
     - -0.022785 met
     - 0.2848 met
     - -3.2656 met
     - -3.6973 met
     - -3.368 met
   * - compression
     - op1db_step
     - op1db_step_db
     - at least 3
     - 4.8787 met
     - 5.1165 met
     - 5.2177 met
     - 4.0097 met
     - 3.9706 met
     - 4.0163 met
   * - compression
     - vce_max
     - vce_max_v
     - at most 1.6
     - 1.5052 met
     - 1.5096 met
     - 1.5298 met
     - 1.4334 met
     - 1.4137 met
     - 1.4284 met
   * - if_response
     - if_reject_2g5
     - reject_2g5_db
     - at least 5
     - 7.255 met
     - 5.644 met
     - 5.6629 met
     - 7.2282 met
     - 7.244 met
     - 7.2285 met
   * - if_response
     - if_flatness
     - flatness_db
     - at most 2
     - 1.6406 met
     - 1.0936 met
     - 1.0705 met
     - 1.6407 met
     - 1.6386 met
     - 1.6403 met
   * - if_response
     - if_monotonic
     - rise_db
     - at most 0.1
     - 0.015137 met
     - 0.010173 met
     - 0.017745 met
     - 0.0064906 met
     - 0.0030703 met
     - 0.0065749 met
   * - if_response
     - if_reject_3g75
     - reject_3g75_db
     - at least 12 (stretch)
     - 13.868 met
     - 11.616 missed
     - 11.631 missed
     - 13.851 met
     - 13.864 met
     - 13.851 met

Every row of the specification holds where it is specified. Two figures
pass their limit only at the corners the specification names. Supply power
in high-linearity mode reaches 75.9 mW at cold_high, against the 75 mW
that is specified at the typical corner alone, because the supply is
2.6 V. The 3.75 GHz rejection, a stretch row at the typical corner, reads
11.6 dB at the two crossings with bcs capacitors. Gain and high-linearity
OP1dB are lowest where the wcs bipolars run hot (slow_hot, slow_hot_high
and ff_wcs), 3.0 dB and -3.70 dBm at slow_hot.

High-linearity compression short with the slow bipolars hot
-----------------------------------------------------------

No locked corner or crossing put the wcs bipolars hot in ``compression``.
With slow_hot added, ``signoff sim benches/crossings.toml compression
--corner slow_hot`` on the extracted core of commit 78c6438 gave a
high-linearity OP1dB of -4.20 dBm against the -4 dBm row, from 2.86 dB of
small-signal gain and an input P1dB of -6.06 dBm. At the slow corner the
same core gives 6.35 dB and -7.75 dBm. slow_hot_high gave -3.89 dBm.

Hot, the wcs bipolars lose gain at 91 GHz, in the quad and in the gm pair
alike. Runs of one -30 dBm step on copies of the extracted netlist, with
one group of devices at a time raised by 125 K from the slow corner, cost
1.6 dB with the quad hot and 1.8 dB with the gm pair hot, although its
current then rose by a third with the replica still cold. The gm pair's
current also falls from 19.6 to 17.8 mA, because its forty bases draw
61 uA from the replica's feed at a current gain of 290. The quad drive at
slow_hot is 0.24 V peak differential, against 0.31 V at the typical corner,
and the gain there rose by 0.67 dB per dB of drive. The DC-neutral shunt
across the quad bases was 250 ohm in a 2 um wide rsil, whose substrate
capacitance loaded the bases as well.

The shunt is now 700 ohm in a 0.5 um wide rsil, and the LO tank moved from
40 to 37 pH, where the drive at the wcs corners is largest. The extra drive
also raised the gain with fast transistors cold. ``compression`` at an ff,
bcs, 2.6 V, -40 C corner (a scratch configuration, not a crossing) gave a
largest V_CE of 1.603 V at the -5 dBm step, the first past
iP1dB + 3 dB, where commit 78c6438 gave 1.584 V. The balun's centre-tap
feed went from 5 to 6 ohm, which lowers the quad collectors by 0.13 V in
high-linearity mode, and that corner then gave 1.585 V. The shunt carries
no DC and the LO current only, 0.63 mA peak at the fast corner (0.44 V of
quad drive).

Tried and not kept, each on copies of the extracted netlist at slow_hot:

- a 20 % larger LO tail with the loads scaled down to hold the quad base
  level gave -3.43 dBm, with 72.9 mW at the typical corner against
  70.1 mW;
- the narrow shunt with the tank at 40 pH gave -3.56 dBm, but 23 % more
  drive at the typical corner moved the worst LO isolation sample from
  28.63 to 26.88 dB;
- the narrow shunt with the tank at 35 pH gave -3.77 dBm;
- a 10 % larger gm current gave -3.77 dBm, with 4.8 mW more at the
  typical corner;
- a smaller quad (Nx 6 or 4 a switch) or LO buffer pair (Nx 3 or 2) gave
  less gain.

The crossings run above is on the final circuit. At the locked corners the
whole run of ``.ci/run`` on commit a088810 (CPU-minutes per bench), against
that of commit c78ce37, gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Commit c78ce37
     - Commit a088810
   * - High-linearity OP1dB, slow, tt, fast (dBm)
     - -2.41, -1.01, -0.14
     - -1.55, -0.67, 0.24
   * - Low-power gain, slow, tt, fast (dB)
     - 6.04, 6.04, 5.71
     - 6.70, 6.46, 5.87
   * - Largest V_CE to iP1dB + 3 dB, fast (V)
     - 1.545
     - 1.527
   * - Supply power, high linearity, tt (mW)
     - 70.1
     - 70.2
   * - Rejection at 2.5 GHz IF, fast (dB)
     - 5.62
     - 5.62
   * - LO isolation, worst of 20 samples (dB)
     - 28.63
     - 28.04

Compression read against a compressed step
-------------------------------------------

``compression`` took its small-signal gain as the mean of the three lowest
drive steps. In low-power mode the third step (-14 dBm) is already 0.48 dB
compressed at the typical corner, so the reference sat low and the 1 dB
point was read late. The waveforms of the clean-clone CI run of commit
077178a gave OP1dB 0.3 to 0.8 dB higher than the same steps read against
the -30 dBm step alone (high linearity -0.70 against -1.01 dBm at tt,
-2.10 against -2.41 dBm at slow). The bench and the model now read the
compression point against the lowest step, which is 16 dB or more below
input P1dB.

Model filter written as two voltage equations
---------------------------------------------

The first model wrote the IF low-pass as two voltage contributions, each
holding the other's time derivative. ngspice stopped the first transient
at 35 ps with a time step too small at the IF source node, because the pair
forms a higher-index system that the integrator can't start. The low-pass
is now two integrators with unit conductance on the internal nodes, base
and rate, so every state has its own capacitance term.

Floating IF port in the model
-----------------------------

The model's IF port was one resistor between IFP and IFN. With the bench's
floating IF source nothing held the common mode, and the operating point
failed gmin and source stepping before it fell back to a transient start.
Each IF pin now terminates in half of r_if to the common-mode level v_ifcm,
which the fit reads from the transistors (0.93 to 1.03 V over the corners),
and the LO port is terminated to a centre node with 1 Mohm to ground, like
the AC-coupled port on chip.

Model bench time
----------------

The first ``model`` bench used six drive steps a mode and 2.8 ns steps at
the fit frequency, and took 11 min at the typical corner alone on an idle
machine. Five steps a mode still bracket input P1dB at every corner, and
one IF period after 1.4 ns reads the fit frequency, so the steps end at
2.4 ns. The slow and fast corners then took about 5 min each, side by
side.

Filter capacitor fault on the transistors
-----------------------------------------

The planted fault ``filter_cap`` halves the IF shunt capacitors. In CI it
is held to the model's row model_reject_2g5, because the model's IF
low-pass is refitted from the faulty network at every corner, and
``model_filter`` gave 3.57 dB against the 5 dB limit at the typical corner
(``signoff sim signoff/upmixer.toml model_filter --corner tt`` on the
patched tree). A second entry on the transistors' row if_reject_2g5 is not
planted, because ``if_response`` took about 20 min a corner then and a
fault reruns it at all three. Split into four processes it still takes
6.5 to 8.6 min wall and about 16 CPU-minutes a corner (IF response bench
time, below). The transistor bench was run once on the patched
tree instead (``signoff sim signoff/upmixer.toml if_response --corner tt``,
commit 5e4d86b with the patch applied in a copy, 24 min). It gave a
rejection of 3.63 dB at 2.5 GHz against the 5 dB row, so if_reject_2g5
misses too, and the model's 3.57 dB follows the transistors within
0.06 dB.

Current density
---------------

The limits are those of the SG13G2 Process Specification. Rsil has no
limit of its own and is limited by its contacts (section 2.7), which carry
0.3 mA each (section 2.15). Its PCell ends in a contact bar 0.14 um shorter
than the width. The bar is counted here as the square contacts it
replaces at the minimum pitch of 0.34 um. Rppd carries 1.2 mA/um of width
(section 2.8) and rhigh 0.6 mA/um (section 2.9). The largest currents in
the table come from the ``conversion`` and ``mode_pin`` runs at the fast
corner and the crossings on the schematic (22.2 mA in the gm pair, 6.9 mA
in the LO tail), with the high-linearity split between the shared resistor
and the switched leg taken from their resistances.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Width (um)
     - Contacts
     - Limit (mA)
     - Largest current (mA)
   * - gm emitter (XRE, forty)
     - 1
     - 3
     - 0.9
     - 0.55
   * - shared gm emitter (XRCM)
     - 20
     - 58
     - 17.4
     - 13.7
   * - high-linearity leg (XRHL)
     - 12
     - 35
     - 10.5
     - 8.5
   * - LO buffer load (XRL1, XRL2)
     - 5
     - 14
     - 4.2
     - 3.6
   * - LO tail emitter (XRET)
     - 10
     - 29
     - 8.7
     - 7.2
   * - VBLO (XRVB1, XRVB2)
     - 1
     - 3
     - 0.9
     - 0.5
   * - gm replica (XRER1, XRCMR, XRHLR)
     - 1
     - 3
     - 0.9
     - 0.6
   * - balun centre-tap feed (XRCT)
     - 30
     - 88
     - 26.4
     - 23

The other rsil resistors carry 0.3 mA or less at widths of 1 um or more.
The rppd terminations carry only the gm base current, and the rhigh
resistors carry 30 uA or less. The kit's layout rules give no current
limits, so the metal limits are also taken from section 2.15: Metal1
1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um,
0.4 mA per Via1 to Via4 and 1.4 mA per TopVia1. The drawing script sizes
the 10 to 20 mA wires to these and gives the reason beside each width.

IF response bench time
----------------------

``if_response`` ran the band multitone (22.4 ns) and the 3.75 GHz tone
(4 ns) of both modes one after another in one ngspice process, about
18 min at the typical corner on the extracted core, and held the critical
path of CI. It is now a command bench that runs the four transients as
processes of their own, side by side. The band multitone is not split
further, because the 1.15 GHz tone and the LO complete whole periods only
in a multiple of 20 ns, so any subset holding that tone keeps the 22.4 ns
run. No time step or window changed. ``signoff sim signoff/upmixer.toml
if_response --corner tt`` before and after the split gave the same twelve
figures to every printed digit (flatness 1.3668 dB, 2.5 GHz rejection
6.44164 dB, 3.75 GHz rejection 12.7806 dB), and the waveforms differ by at
most 1e-10. The longest process, the high-linearity band run, takes about
6.5 min alone.

I/Q LO drive lost in the buffer loads
-------------------------------------

The first I/Q buffer was the single buffer doubled, with its rsil loads at
half value (57 ohm a side) and the DC-neutral shunt in halves for the I
arm's common mode. With a 100 ohm RC-CR split and the quad tanks at 40 pH,
a 2.4 ns run of the I/Q top cell at the typical corner (schematic, the
trim DAC replaced by ideal 0.95 mA sinks in a scratch copy) gave 0.27 V
peak differential at the buffer and only 0.09 V at each quad, and 3.5 dB
of low-power gain. Most of the buffer's signal current went into its own
resistive loads, and the split's 100 ohm arms lost another 10 dB into the
quads' input conductance.

The buffer outputs now take their DC through a centre-tapped lumped tank
(``lo_tank_ct``), whose centre tap is fed from VCC by one 28 ohm rsil, so
the quad base level stays 0.35 V below VCC and the whole signal current
drives the split. The split's impedance was halved to 50 ohm and 35 fF.
The same run then gave 0.73 V at the buffer, 0.38 V at each quad and
12.3 dB of high-linearity gain.

I/Q LO buffer V_CE
------------------

With 0.73 V of buffer swing the buffer transistors reached 1.54 V V_CE at
the typical corner in the same run, about 1.75 V by estimate at the fast
corner, because their emitters sit one V_BE below VBLO, 0.7 V below VCC.
A 3.7 kohm rsil beside the bias block's VBLO divider raises VBLO to 0.5 V
below VCC in the I/Q core alone. The buffer's largest V_CE was then
1.18 V at the fast corner and 1.23 V at the typical one, and the base
stays at most 0.5 V above the collector at the slow corner's trough.

I/Q split amplitude error at the corners
----------------------------------------

The one-stage RC-CR split (rppd 50 ohm and cap_cmim 35 fF a side) was
balanced within 0.16 dB and 0.2 degrees at the typical corner, but the
rppd and cap_cmim spread moved its amplitude ratio by +1.8 dB at the slow
corner and -1.4 dB at the fast one. The same 2.4 ns runs gave an image of
21.2 dB (slow) and 24.0 dB (fast) in high-linearity mode against the
30 dB row.

The quad bench of conversion gain against LO drive (``make quad-drive``,
on the single mixer's extracted core at 0.1 to 0.44 V peak differential)
gives the slope below, in dB of gain per dB of drive.

.. list-table::
   :header-rows: 1

   * - Corner
     - Low power, 0.23 to 0.37 V
     - High linearity, 0.21 to 0.34 V
   * - tt
     - 0.25 to 0.35
     - 0.24 to 0.37
   * - slow
     - 0.26 to 0.33
     - 0.41 to 0.73
   * - fast
     - 0.27 to 0.31
     - 0.26 to 0.34

Slope times the split's amplitude error is 0.5 to 0.9 dB at the slow corner
and 0.4 to 0.5 dB at the fast one, above the 0.25 dB that a one-stage
split is allowed, and the quads' switching delay also moves with drive. The
split is now a two-stage RC polyphase in rppd and cap_cmim, with poles at
77.5 and 104 GHz either side of the LO, so the spread of the slow and fast
corners falls between its two balance nulls. The quad tanks moved to
37.5 pH and the buffer tank to 89 pH. On the nominal schematic (same
runs, both modes) the amplitude error is within 0.12 dB and the phase
within 0.25 degrees at all three corners, and the image is 38.1 to
50.6 dB. The second stage costs drive, 0.31 V at the typical corner and
0.26 V at the slow one, so the quads sit where the slope is about 0.3 to
0.5, which the balance now tolerates.

Q bases set apart by the tank's loss resistor
---------------------------------------------

The first centre-tapped tank model put its Q 15 loss in series with each
half inductor. At DC that resistor carried the buffer's 6 mA a side, held
the buffer outputs about 10 mV below the centre tap, and so the Q bases,
which take their level through the split's series resistors, sat 9 to
12 mV below the I bases, which return to the centre tap. The loss is now a
parallel resistor of the same Q at 90 GHz, so a DC current sees no loss
resistance, as in a metal inductor whose DC resistance is far below its
loss at 90 GHz.

Trim range short at the slow corner
-----------------------------------

With a 7.5 uA unit (plus or minus 1.91 mA of difference current), the
``trim`` bench gave a trim range of 20.10 dB below the LO port in
high-linearity mode at the slow corner (``signoff sim
signoff/upmixer.toml trim --corner slow,fast --samples 0`` on the
schematic), against the 20 dB row. The polyphase split lowered the quad
drive, and with it the share of the steered current that the quads
commutate into the LO tone. The unit reference mirror now gives 0.7 of its
copy instead of 0.6, so the unit is 8.75 uA and full scale is plus or
minus 2.22 mA (``trim_dac`` at the typical corner). The same run then gave
18.82 dB at the slow corner and 17.56 dB at the fast one. The step is
17.4 uA, above the 15 uA of the first plan. Rounding leaves at most half a
step on each axis, which the plan's budget puts about 65 dB below the LO
port, still far below the 50 dB row.

Mismatch check of the trim search too tight at the fast corner
--------------------------------------------------------------

The ``trim`` bench checks that every ngspice process of one sample drew the
same mismatch by comparing VBGM at the start of each run. The first limit,
1 uV, failed at the fast corner with 2.0 uV, because the trim code moves
the gm collectors and, through the replica's base current, VBGM by a few
microvolts. A mismatch draw moves VBGM by millivolts, so the limit is now
50 uV.

Trim DACs set the time of every I/Q run
---------------------------------------

The first whole run with the I/Q benches (``.ci/run`` on a clean clone of
commit 77ab60a, stopped after 58 min with ``trim`` and ``iq_compression``
unfinished) showed the I/Q benches near 400 CPU-minutes against their 150:
``iq_conversion`` alone took 88.9 kernel CPU-minutes in 46 processes, one
2.4 ns run about 100 s. The cause was the trim DACs. The same 2.4 ns
mode-0 run of ``iq_conversion`` (mismatch sample 1, typical corner,
schematic, three runs side by side in a scratch folder) took 115.5 s of
CPU with the first DAC and 34.1 s with both DACs replaced by ideal 1.1 mA
sinks: the two DACs' 268 MOS instances, which only hold DC currents in an
RF run, cost two thirds of every time point, since ngspice evaluates every
PSP instance at every iteration whatever its state.

The DAC now has 80 instances instead of 134: two thermometer bits drive
three segments of 64 units and six binary bits carry 1 to 32 units (before:
seven segments of 32 units and five bits), each bit's switch pair takes
the pin and one inverter (before: two), and the decoder needs a NOR2, an
inverter and a NAND2. Units, full scale and cascodes are unchanged. The
same run then took 78.9 s (62.9 s with only two runs on the machine).
``signoff sim signoff/upmixer.toml trim_dac --corner tt,slow,fast
--samples 0`` gave full scale 2.2225, 2.2035 and 2.2286 mA and DNL 0.0018,
0.0024 and 0.0045 LSB, as before, and 13 of the 20 locked samples (the
rest of that run was stopped) 0.11 to 0.39 LSB of DNL, against 0.09 to
0.21 with seven segments.

Both DACs then took their cascode gates and unit reference from one bias
cell, ``trim_bias``, instead of one each: 144 instances for the pair
instead of 160. The same run took 71.1 s against 74.1 s for the unshared
pair, both side by side under the load of a whole run, and ``trim_dac`` at
the typical corner gave full scale 2.2224 mA and DNL 0.0018 LSB, as with
a bias each.

Tried and not kept, each in the same scratch set-up:

- Without the LV unit cascodes (68 instances) the DAC's sum moved by
  54.9 uA over the codes at the typical corner instead of 5.4 uA, because
  each unit's drain then follows its switch node. The plan keeps the sum
  constant so that the quads' base capacitance, and with it the split,
  stays put, so the cascodes stay.
- A 0.5 ps time step in place of 0.25 ps gave fewer time points (6253
  against 9611) but no less CPU time (108 s against 97 s under the same
  load), since ngspice's own error control sets the step here.
- KLU in place of Sparse 1.3 (79.8 s against 80.6 s) and ``bypass=1``
  (62.6 s against 62.9 s) save nothing: loading the devices takes about
  three quarters of the time (150.6 s of 197.0 s of analysis in the run's
  own statistics).
- The ``iq_conversion`` window cannot be shortened: read over (0.8, 1.6) ns
  instead of (0.8, 2.4) ns, the 20 samples of that first run moved their
  image by up to 0.21 dB where the image is above about 37 dB.

No operating point for some trim runs
-------------------------------------

The whole run with the new DAC (``.ci/run`` on a clean clone of commit
1638075, 51 min on 8 cores) lost six of the 20 ``trim`` samples: ngspice
found no operating point for one run of each, five at 85 C in the drift
stage and one at 27 C (sample 9, solved code, high-linearity mode). The
logs show the npn13G2 self-heating limiter receiving NaN in the first
plain Newton solve, after which dynamic and true gmin stepping, source
stepping and the transient operating point all failed, after 50 to 80 s
each. The same six operating points, each alone in a scratch deck, all
failed as they were, all converged in 0.7 to 3.1 s with ``.option
noopiter`` (straight to gmin stepping), and two of them still failed with
``gminfactor=2`` alone. Every I/Q deck then set ``noopiter``, as the DAC's
DC bench already did.

The next whole run (``.ci/run`` on a clean clone of commit 7b39128, with
one DAC bias for both channels and so other mismatch draws) still lost
operating points, at least four: ``iq_conversion`` sample 14 in
high-linearity mode at 27 C and ``trim`` samples 4, 8 and 11, this time
with the NaN inside dynamic gmin stepping. Alone in scratch decks, the
two of them tried (``iq_conversion`` sample 14 and ``trim`` sample 4 at
85 C) failed with ``noopiter`` and with source stepping first, and
converged with gmin steps of two (``noopiter gminfactor=2``, 10.3 and
7.2 s of analysis) and of three (3.0 and 10.9 s). Steps of two also found
the six operating points of the run before. They cost 2.4 to 8 s against
0.7 to 3 s for steps of ten, about 30 CPU-minutes over the I/Q runs of a
whole run, so the I/Q benches keep steps of ten and run a process again
with steps of two only when ngspice reports no operating point. The first
log stays beside the run as ``run_first.log``, and a process that fails
again stops the bench.

Compression steps read over one IF period
-----------------------------------------

Both compression benches now end each drive step at 1.6 ns and read it
over one IF period, (0.8, 1.6) ns. The figures of the 2.4 ns steps,
against the same steps cut at 1.6 ns and read over that window:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Largest move of iP1dB or OP1dB
     - Largest V_CE move
     - Source
   * - ``compression`` tt, slow, fast
     - 0.0037 dB
     - 0 V
     - ``signoff run`` on a clean clone of 77ab60a (extracted core)
   * - ``iq_compression`` tt
     - 0.0093 dB
     - 0 V
     - ``signoff sim ... iq_compression --corner tt,slow,fast`` on a
       scratch copy of commit 1638075 with 2.4 ns steps, middle-code
       sweeps (schematic)
   * - ``iq_compression`` slow
     - 0.0084 dB
     - 0 V
     - the same run
   * - ``iq_compression`` fast
     - 0.0126 dB
     - 0.3 mV
     - the same run

The I/Q sweeps lost the steps below the compression region that no
figure reads (-16 dBm in low-power and -14 dBm in high-linearity mode)
and the top step of each mode, which lies past input P1dB + 3 dB at every
corner (the same run reached -7 and -3 dBm at the fast corner). V_CE rises
with every drive step, so only the highest step up to input P1dB + 3 dB
runs again with the trim at full scale of either sign. Each step is now
a process of its own, so no corner of ``iq_compression`` waits on one long
process.

Compression steps searched from the input P1dB
----------------------------------------------

The compression figures read only four steps of each mode's drive grid:
the lowest, the two grid steps either side of the 1 dB drop, and the first
step at or past input P1dB + 3 dB, where V_CE peaks because it grows with
drive. Both compression benches now run those steps, one process a step,
starting from the input P1dB that each locked corner gave before
(``upmixer/steps.py``), and walk the grid only where a guess was wrong. A
crossing starts from the typical corner's input P1dB. ``signoff sim
signoff/upmixer.toml compression --corner tt`` on the extracted core ran
8 processes instead of 23 and gave the same high-linearity OP1dB
(-1.0116 dBm), step (4.7958 dB) and largest V_CE (1.5159 V) to every
printed digit. ``iq_compression`` on the schematic gave 2.712 dBm of
high-linearity OP1dB at tt, 1.6516 dBm at slow (1.6542 dBm with the whole
grid) and 3.4262 dBm at fast (3.4289 dBm).

LO runs read over 12 periods
----------------------------

An LO leak with the IF silent settles within a few LO periods once the
buffer's tank has rung up, so the isolation runs need not last 2.4 ns.
The single mixer's ``isolation`` deck now ends at 0.935 ns and reads
(0.8, 0.933) ns, twelve LO periods. On the 20 locked samples (extracted
core, typical corner) that read lies within 0.018 dB of the one over
(0.8, 2.4) ns, and the worst sample (sample 18) gave 28.6334 dB against
28.631 dB. Windows starting earlier did not hold: (0.2, 0.333) ns moved a
sample by up to -0.32 dB and (0.6, 0.733) ns by -0.061 dB, so the single
mixer's leak has not settled there.

The I/Q trim runs start from the operating point of their trim codes and
read (0.2, 0.333) ns, so each run ends at 0.335 ns instead of 0.5 ns. A
leak read there differs from the read over (0.2, 0.5) ns by a vector
127 dB below the LO port (schematic, typical corner, one sample, solved
codes). The operating point costs 0.39 s of such a run, the transient
12.3 s at 0.5 ns.

Floor of the trimmed figures
----------------------------

With the IF silent the time step of a trim run sits at its limit, so a
0.5 ps limit instead of 0.25 ps takes a quarter off each run (1728 time
points against 2008, 7.87 s against 10.75 s of analysis for one run) and
moves the leak by a vector about 92 dB below the LO port.

The floor run took the three samples with the worst trimmed isolation
(samples 3, 4 and 10) and the three with the worst drift (samples 1, 15
and 8) of ``signoff sim signoff/upmixer.toml trim --corner tt`` at commit
467cbae (schematic), and ran each kept-code and drift run again from the
same deck with ``reltol=1e-5`` and a 0.25 ps step, read by the bench's own
functions. Two more runs of three of the samples separate the two
settings.

.. list-table::
   :header-rows: 1

   * - Sample and figure
     - reltol 1e-4, 0.5 ps (the bench)
     - reltol 1e-4, 0.25 ps
     - reltol 1e-5, 0.5 ps
     - reltol 1e-5, 0.25 ps (floor)
   * - 3, trimmed
     - 62.075 dB
     - 61.783 dB
     - 61.744 dB
     - 61.721 dB
   * - 4, trimmed
     - 63.439 dB
     - not run
     - not run
     - 63.433 dB
   * - 10, trimmed
     - 63.800 dB
     - 64.167 dB
     - 64.420 dB
     - 64.443 dB
   * - 1, drift
     - 51.309 dB
     - not run
     - not run
     - 51.202 dB
   * - 15, drift
     - 51.391 dB
     - not run
     - not run
     - 51.108 dB
   * - 8, drift
     - 51.666 dB
     - 51.526 dB
     - 51.408 dB
     - 51.407 dB

At ``reltol=1e-5`` the step moves no figure by more than 0.03 dB, so the
0.5 ps step costs nothing in accuracy. The tolerance does: at the bench's
``reltol=1e-4`` sample 10's trimmed isolation sits 0.64 dB below the
floor's, past the 0.5 dB that a saving may move it, and the largest
difference between a run of the bench and its floor run is a vector
69.6 dB below the LO port (sample 8, high-linearity mode at 85 C), just
short of the 70 dB that the floor must reach. Every other run's
difference lies 71.5 dB or more below the port. Note that 1e-4 of a node
near the supply is about 0.2 mV, the size of the trimmed leak at RFOUT. A
run at ``reltol=1e-5``
takes 13.9 s of CPU against 6.3 s (3e-5 takes 9.5 s), which the CI budget
cannot carry, so the bench stays at ``reltol=1e-4`` and the floor miss is
on the open list. The trimmed and drift rows keep 12 and 11 dB of margin
over that spread.

Single conversion window
------------------------

The single mixer's ``conversion`` deck ran 4 ns of each mode and read
(0.8, 2.4) ns. It now ends at 2.4 ns. ``signoff sim signoff/upmixer.toml
conversion --corner tt`` on the extracted core gave low-power gain
6.0388 dB against 6.0407 dB, high-linearity gain 7.1715 dB against
7.1719 dB, and high-linearity power 70.112 mW against 70.117 mW.

IF band on a 100 MHz grid
-------------------------

The band multitone of ``if_response`` put its tones on a 50 MHz grid and
read 20 ns of it. Its tones now lie on a 100 MHz grid from 0.1 to 1.2 GHz
with the 2.5 GHz tone, and its window is (2.4, 12.4) ns. The 1.25 GHz band
edge, off that grid, runs alone with a 2.4 ns window, as the 3.75 GHz tone
does. ``signoff sim signoff/upmixer.toml if_response --corner tt``
(extracted core) against the 50 MHz grid:

.. list-table::
   :header-rows: 1

   * - Figure
     - 50 MHz grid
     - 100 MHz grid
   * - Flatness
     - 1.3668 dB
     - 1.3503 dB
   * - Largest rise over the band
     - 0 dB
     - 0.0100 dB
   * - Rejection at 2.5 GHz
     - 6.4416 dB
     - 6.4828 dB
   * - Rejection at 3.75 GHz
     - 12.781 dB
     - 12.829 dB
   * - CPU-minutes at one corner
     - about 17.4
     - 10.4

Every figure moved by less than 0.05 dB. The rejections moved most, by
0.041 and 0.048 dB.

Model bench windows
-------------------

The model bench fitted its gain steps over (1.4, 2.4) ns and read the
1.25 GHz comparison over (0.8, 2.4) ns. The fit now reads (0.8, 1.8) ns,
the 1.25 GHz comparison reads one IF period as the compression steps do,
and the LO leak reads the isolation window. ``signoff sim
signoff/upmixer.toml model --corner tt`` before and after:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Largest model gain error
     - 0.0981 dB
     - 0.0959 dB
   * - Model low-power gain
     - 6.0354 dB
     - 6.0307 dB
   * - Model high-linearity gain
     - 7.1734 dB
     - 7.1704 dB
   * - Model low-power OP1dB
     - -5.8339 dBm
     - -5.8301 dBm
   * - Model high-linearity OP1dB
     - -1.1142 dBm
     - -1.1089 dBm
   * - Model OP1dB step
     - 4.7197 dB
     - 4.7212 dB
   * - CPU-minutes at one corner
     - about 14
     - 8.5

I/Q conversion start
--------------------

The I/Q conversion runs read (0.8, 2.4) ns. Two ways to shorten them were
tried on the schematic at the typical corner and not kept. A start with
both IF sources at the same phase of their sine, so that the I and Q gm
pairs settle alike, moved the high-linearity image to 37.674 dB against
38.340 dB. Read over (0.8, 1.6) ns instead, the image was 38.418 dB, and
over (1.6, 2.4) ns 38.263 dB. The image still settles over the first IF
period after 0.8 ns by more than the 0.05 dB a saving may move it, so the
I/Q conversion runs keep their 2.4 ns.

DAC lines from the trim register
--------------------------------

About a third of each trim DAC's instances were static logic, the bit
inverters and the segment decoder, which ngspice evaluates at every time
point of every I/Q run although their nodes never move. The trim register
now drives each of the six bits and three segments as a true and a
complement line, straight onto the switch gates, so a DAC holds no logic.
The lines are ports of ``iq_core`` (``ti0``, ``ti0n`` to ``tis3n`` for I,
``tq0`` to ``tqs3n`` for Q), and each line in the benches follows VDDD
through 1 kohm, as from the register's output stage. VDDD itself no longer
enters the core. A 2.4 ns ``iq_conversion`` run took 47 s of CPU against
63 s, on the schematic at the typical corner.

The same change left a side with every unit steered away floating under
its cascode, at about 1.36 V at the fast corner, past the LV rating across
its off switches (the design review's IQ9). One keeper unit a side, on the
unit reference and always on, holds each side near 1.1 V. It adds the
same current to both quad emitters, so the difference current and the
trim range are unchanged.

.. list-table::
   :header-rows: 1

   * - Figure
     - DAC with logic
     - Lines, no keepers
     - Lines and keepers
   * - Low-power gain
     - 9.94704 dB
     - 9.947 dB
     - 9.94427 dB
   * - High-linearity gain
     - 11.6456 dB
     - not recorded
     - 11.643 dB
   * - Image, worse mode
     - 38.3348 dB
     - 38.340 dB
     - 38.342 dB
   * - Image at full scale, worst sign and mode
     - 38.2145 dB
     - 38.233 dB
     - 38.2466 dB
   * - High-linearity power
     - 136.387 mW
     - 136.39 mW
     - 136.531 mW
   * - High-linearity OP1dB
     - 2.71148 dBm
     - not recorded
     - 2.70878 dBm
   * - Largest V_CE, every code
     - 1.50265 V
     - not recorded
     - 1.50241 V
   * - CPU of one 2.4 ns run
     - 63 s
     - 47 s
     - not recorded

The first and last columns are ``signoff sim signoff/upmixer.toml
iq_conversion --corner tt --samples 0``, and the same for
``iq_compression``, on scratch clones of commits 3edc976 and d84c856. The
middle column is the conversion bench on the work tree before the keepers
went in. Every figure moved by less than 0.05 dB and V_CE by 0.24 mV. The
images at full scale of one sign moved more, by up to 0.2 dB (low-power
mode, plus code: 44.3835 against 44.1874 dB), but the worst of them,
which the row reads, by 0.03 dB.

I/Q power-up and the LO tail hold
---------------------------------

The I/Q power-up bench (``iq_powerup``, at the fast corner) ramps VCC,
VDDD and IREF in every order: each one 0.5 us before the other two, IREF
1 us late, IREF absent and VDDD absent. It reads the largest V_CE of every
npn13G2, the largest collector current of any npn13G2 while its V_CE is
above 1.6 V as a share of its operating current, the supply and DAC
currents with IREF absent, and the largest V_GS, V_DS and V_GD of every LV
MOS of the DACs and their bias. The LO tail's current is read across its
emitter resistor, as the single mixer's power-up bench does.

Its first run gave 7.15 % of stress with VCC first and 6.99 % with IREF
late, against the 1 % row. The I/Q core's VBLO sits 0.5 V below VCC and
falls only as IREF flows, so a tail released by the bias block's switch at
30 % of IREF conducted while its V_CE was still above 1.6 V. The tail hold
(``tail_hold``) holds the tail bases low until IREF is present and
releases them about 200 ns after the bias block does, through a 100 kohm
and 0.6 pF delay. The same bench then gave 0.067 % with VCC first and
0.034 % with IREF late.

At the crossings with 2.6 V (``make crossings`` at commit 467cbae) the
same bench gave 1.72 % of stress with VCC first at cold_high and 11.3 %
at ff_wcs, both in the gm pair in high-linearity mode. The bias block
releases the gm bases on its own 120 ns delay, and with wcs passives the
tail hold's release came later, so the gm pairs conducted under quads
whose bases had not yet dropped. A second delay from the tail hold's own
node, of the same 100 kohm rhigh and 0.6 pF, then released the gm bases
only about 30 ns after the tail at the fast corner, before the quad bases
had settled, and gave 1.73 % with IREF late there. The second delay is
now 400 kohm (tail hold and gm hold in ``tail_hold``). At the slow
corner, cold_high and ff_wcs, VBGM now reaches half its final value 100
to 153 ns after the tail's base with IREF late, and 23 to 72 ns after it
with VCC first, when the tail's base rises faster. Since both
delays use the same resistor and capacitor, the order holds wherever the
passives move. ``signoff sim signoff/upmixer.toml iq_powerup --corner
fast,tt,slow`` and ``signoff sim benches/crossings.toml iq_powerup``
at ff_wcs and cold_high then gave at most 0.020 % of stress in every
order, and VBGM within 1 % of its final value 50 ns before the end of
every run. At the fast corner, where the rows are set:

.. list-table::
   :header-rows: 1

   * - Figure
     - Fast corner
     - Row
   * - Stress, VCC first
     - 0.0164 %
     - at most 1 %
   * - Stress, IREF 1 us late
     - 0.0150 %
     - at most 1 %
   * - Largest V_CE, IREF with or before VCC
     - 1.324 V
     - at most 1.6 V
   * - Supply current, IREF absent
     - 6.98 uA
     - at most 100 uA
   * - Either DAC's current, IREF absent
     - 0.397 uA
     - at most 1 uA
   * - Largest LV MOS voltage
     - 1.303 V
     - at most 1.32 V

Each run takes about 1.3 CPU-minutes. The LV figure covers every power-up
order and the steady codes 128, 0 and 255 on both DACs, so the full-scale
codes of the design review's IQ9 are read in the same bench.

Trim DAC bench on the core
--------------------------

``trim_dac`` used to include the DAC cells itself, with the quad emitters
held at a fixed voltage from a table, so its rows could not follow
``iq_core`` once it is drawn, and no crossing had an emitter level. It is
now a DC bench on ``iq_core``. The gm pairs are biased with the IF silent,
the LO is silent, and each quad is steered by a 0.2 V DC base difference
around the split's own common mode, so that one side of each quad carries
its emitter's whole current to one output. The balun's primary currents
then carry each DAC's difference current. One DC sweep walks every I code
with Q at 0, every Q code with I at 255, and then flips the steering of
each quad in turn, which takes out the quads' own offsets. Between two
codes the lines ramp straight from one code's levels to the next over
five points (eight at every fourth code), because whole-code steps sent
Newton's method astray at most codes. Each point starts from the solution
before it, so the whole sweep needs one operating point from scratch.

High-linearity mode leaves the DACs the least headroom, because its quads
carry twice the current and their emitters sit about 30 mV lower, so the
bench runs in that mode. ``signoff sim signoff/upmixer.toml trim_dac
--corner tt`` on the schematic at commit 9101208 gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical corner
   * - Full scale
     - plus or minus 2.1887 mA (2.2215 mA with the cells alone)
   * - Step
     - 17.166 uA
   * - Middle code, difference current
     - 8.593 uA
   * - Sum change over the codes
     - 5.19 uA
   * - Lowest quad emitter level
     - 1.2506 V
   * - DNL
     - 0.0031 LSB

On the 20 locked samples the DNL was 0.035 to 0.247 LSB (worst 0.24685 LSB,
I channel) and the emitter level 1.218 to 1.298 V. The typical corner with
its 20 samples took 12.2 CPU-minutes, about 30 s a run.

With both quads flipped the output must mirror the unflipped one, which
shows that both quads steer. The first limit on that mirror, 0.05 LSB,
failed 16 of the 20 samples, because a mismatch sample's quads do not flip
into an exact mirror: the flipped output moved up to 21.5 uA off it, 0.51 %
of its level, and 0.00 % on the nominal run. Such an error moves a
channel's own outputs by a constant and leaves their steps, and the DNL,
as they are. The limit is now 2 % of the level, and quads that do not flip
still leave the output off the mirror by its whole level.

Tried and not kept: two points a code instead of five to eight, with the
lines ramped over half a code, took 219 s instead of 31 s of CPU at the
fast corner and failed, with 138 lines of Newton failures in its log.

Quad drive at the slow corner
-----------------------------

The plan asks for at least 0.3 V peak differential at each quad at the
slow corner. The two-stage split leaves 0.257 V in high-linearity mode and
0.271 V in low-power mode there, and more power in the buffer would cost
the power and V_CE rows their margin. The drive was kept, because gain and
image hold across the LO port's range. ``signoff sim signoff/upmixer.toml
iq_conversion --corner slow --samples 0`` on the schematic, with the LO
port at 2, 3 and 4 dBm (scratch clones whose fixture sets ``plo``):

.. list-table::
   :header-rows: 1

   * - LO port
     - Quad drive, high linearity
     - Gain, low power
     - Gain, high linearity
     - Image, low power
     - Image, high linearity
   * - 2 dBm
     - 0.241 V
     - 10.433 dB
     - 11.025 dB
     - 46.09 dB
     - 48.49 dB
   * - 3 dBm
     - 0.257 V
     - 10.636 dB
     - 11.349 dB
     - 43.21 dB
     - 49.66 dB
   * - 4 dBm
     - 0.272 V
     - 10.800 dB
     - 11.603 dB
     - 41.30 dB
     - 48.84 dB

Gain follows drive by about 0.5 dB per dB in high-linearity mode, as the
quad-drive bench gives for the single mixer's extracted core at the slow
corner (``signoff sim benches/blocks.toml quad_drive --corner slow``:
0.41 dB/dB from 0.236 to 0.258 V, 0.26 dB/dB in low-power mode from 0.260
to 0.282 V). The image does not, because both quads see the same drive.
The split holds the two drives within 0.016 dB and 0.23 degrees of
quadrature at every LO level above, so slope times the imbalance stays
under 0.01 dB. Every figure keeps a wide margin to its row (gain at least
0 dB, image at least 30 dB). The quad base resistors that came later (Merged
quad devices) took the slow corner's high-linearity drive at 3 dBm to
0.249 V, between the 2 and 3 dBm rows above, with 11.07 dB of gain and
46.7 dB of image in that mode in the whole run of commit c78ce37.

Merged quad devices
-------------------

Each quad switch is four Nx 2 devices, because the kit draws one area
mismatch per npn13G2 instance whatever its Nx, and the switches'
base-collector capacitance mismatch leaks the LO and bends the split. The
extraction merges parallel devices on identical nets, so a drawn switch
would become one Nx 8 device with one draw instead of four. On the 20
locked samples at the typical corner (``signoff sim signoff/upmixer.toml
iq_conversion --corner tt``, schematic), with each switch written as one
Nx 8 device in a scratch clone, the worst image was 25.78 dB (sample 14)
against the 25 dB row, and the low-power gain fell from 9.944 to 9.666 dB,
because the kit's capacitances and base resistance scale with Nx to a
power other than one. The same run with four devices a switch gave 27.07 dB
in its worst sample (sample 12).

The I/Q core now has a quad of its own, ``quad_iq``, in which every
device takes its base through a 3.1 ohm rsil of its own (w 4 um, l
0.5 um), 6 % of an Nx 2 device's 56 ohm base resistance. No two devices
then share all their nets, so the extraction keeps each one. The single
mixer keeps ``quad``, whose drawn core is already extracted with merged
switches, so its isolation samples stay pessimistic. The resistors cost
some drive, from their series drop and their 0.4 fF to the substrate at
each end. At the typical corner with the quad tanks at 37.5 pH the
high-linearity quad drive fell from 0.3105 to 0.3015 V and the gain from
11.643 to 11.487 dB, and the low-power gain from 9.944 to 9.876 dB. The
tanks were tried at 36.5 and 38.5 pH (low-power gain 9.831 and 9.907 dB),
so the loss is not a detuning and the tanks stay at 37.5 pH. At the slow
corner the high-linearity drive fell to 0.249 V and the high-linearity
OP1dB from 1.65 to 1.29 dBm (whole run of commit c78ce37), still 5.3 dB
above its row.

The 20 samples of the typical corner then gave a worst image of
28.82 dB (sample 20) and 28.82 to 42.49 dB in all (``signoff sim
signoff/upmixer.toml iq_conversion --corner tt`` at commit 467cbae,
schematic). The resistors are new instances, so every sample draws its
mismatch afresh and the worst sample moves. During gmin stepping the resistors' model warns
that its current density is above jmax. The warnings stop once the
operating point is found, and the resistors carry only the base
current.

Crossings of the I/Q benches
----------------------------

Each crossing now carries the trim supply of its side, 1.08 V with 2.2 V
and 1.32 V with 2.6 V, so the I/Q benches run there. The table is ``make
crossings BENCHES="iq_conversion iq_compression trim trim_dac
iq_powerup"`` at commit 4921b12 (the work tree differed only in
documents), on the schematic of ``iq_core`` without mismatch samples, 20
runs in 20 min on 8 cores. The image at full scale runs at the typical
corner alone, so it has no figure here, and ``trim`` runs only its trim
range where there are no samples.

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Figure
     - Limit
     - cold_high
     - hot_low
     - ss_bcs
     - ff_wcs
   * - iq_conversion
     - iq_function_tt
     - cg_min_db
     - at least -3
     - 10.675 met
     - 8.8188 met
     - 12.669 met
     - 5.3201 met
   * - iq_conversion
     - iq_cg_lp
     - cg_lp_db
     - at least 0
     - 10.675 met
     - 8.8188 met
     - 12.669 met
     - 5.5769 met
   * - iq_conversion
     - iq_image
     - image_db
     - at least 30
     - 44.924 met
     - 44.348 met
     - 38.691 met
     - 46.06 met
   * - iq_conversion
     - iq_power_hl
     - power_hl_mw
     - at most 150
     - 147.23 met
     - 127.7 met
     - 128.26 met
     - 138.78 met
   * - iq_conversion
     - iq_cg_lp_stretch
     - cg_lp_db
     - at least 6 (stretch)
     - 10.675 met
     - 8.8188 met
     - 12.669 met
     - 5.5769 missed
   * - iq_conversion
     - iq_image_stretch
     - image_db
     - at least 35 (stretch)
     - 44.924 met
     - 44.348 met
     - 38.691 met
     - 46.06 met
   * - iq_conversion
     - iq_image_full_scale
     - image_fs_db
     - at least 30
     - no figure
     - no figure
     - no figure
     - no figure
   * - iq_compression
     - iq_op1db_hl
     - op1db_hl_dbm
     - at least -4
     - 1.6855 met
     - 2.9648 met
     - 4.0595 met
     - -1.6488 met
   * - iq_compression
     - iq_vce_max
     - vce_max_v
     - at most 1.6
     - 1.5291 met
     - 1.4796 met
     - 1.5302 met
     - 1.5273 met
   * - iq_compression
     - iq_op1db_stretch
     - op1db_hl_dbm
     - at least 2 (stretch)
     - 1.6855 missed
     - 2.9648 met
     - 4.0595 met
     - -1.6488 missed
   * - trim
     - iq_trim_range
     - range_db
     - at most 20
     - 18.984 met
     - 17.442 met
     - 17.073 met
     - 22.053 missed
   * - trim_dac
     - iq_dac_dnl
     - dnl_lsb
     - at most 1
     - 0.0022342 met
     - 0.016589 met
     - 0.0023138 met
     - 0.0079656 met
   * - iq_powerup
     - iq_powerup_vce
     - vce_reference_first_v
     - at most 1.6
     - 1.3482 met
     - 1.2142 met
     - 1.1819 met
     - 1.3985 met
   * - iq_powerup
     - iq_powerup_stress_vcc_first
     - stress_vcc_first_pct
     - at most 1
     - 0.016334 met
     - 0.0029113 met
     - 0.00032929 met
     - 0.019799 met
   * - iq_powerup
     - iq_powerup_stress_vddd_first
     - stress_vddd_first_pct
     - at most 1
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - iq_powerup
     - iq_powerup_stress_iref_first
     - stress_iref_first_pct
     - at most 1
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - iq_powerup
     - iq_powerup_stress_late
     - stress_iref_late_pct
     - at most 1
     - 0.013692 met
     - 0.0029151 met
     - 0.00032282 met
     - 0.017168 met
   * - iq_powerup
     - iq_powerup_stress_absent
     - stress_iref_absent_pct
     - at most 1
     - 0.0042106 met
     - 0.0029151 met
     - 1.0243e-05 met
     - 0.0045887 met
   * - iq_powerup
     - iq_powerup_stress_vddd_absent
     - stress_vddd_absent_pct
     - at most 1
     - 0 met
     - 0 met
     - 0 met
     - 0 met
   * - iq_powerup
     - iq_powerup_no_reference
     - idd_iref_absent_ua
     - at most 100
     - 6.3429 met
     - 5.1242 met
     - 4.9094 met
     - 8.1505 met
   * - iq_powerup
     - iq_powerup_dac_no_reference
     - dac_iref_absent_ua
     - at most 1
     - 1.2954e-13 met
     - 0.13852 met
     - 2.5868e-12 met
     - 0.23811 met
   * - iq_powerup
     - iq_powerup_lv
     - lv_max_v
     - at most 1.32
     - 1.1571 met
     - 1.0756 met
     - 1.0754 met
     - 1.3085 met

Every row holds at every crossing but one. The trim range at ff_wcs is
22.05 dB below the LO port in high-linearity mode, against at most 20 dB,
because the quads see only 0.198 V of LO drive there (0.256 to 0.385 V at
the other crossings), so less of the DAC's difference current is
commutated into the LO tone. The DAC itself gives plus or minus 2.137 mA
there with its emitters at 1.409 V. The row keeps the trim ahead of the
untrimmed leak, whose own row asks for 25 dB below the port, so a range
of 22 dB still cancels every leak that meets it, with 3 dB to spare
instead of 5. Low-power gain is lowest at ff_wcs too (5.58 dB, still
5.6 dB above the row), and two stretch rows miss there and at cold_high:
gain (stretch 6 dB) and high-linearity OP1dB (1.65 and 1.69 dBm against
the stretch 2 dBm).

The hot crossings of the power-up are hot_low and ff_wcs. Their largest
V_CE is 1.214 and 1.399 V with IREF first, their largest stress 0.0029 %
and 0.020 %, the supply current with IREF absent 5.1 and 8.2 uA, either
DAC's current 0.139 and 0.238 uA, and the largest LV MOS voltage 1.076
and 1.309 V. The first crossings run, before the gm hold, is in I/Q
power-up and the LO tail hold.

The I/Q benches ran at slow_hot and slow_hot_high apart from the table,
as ``signoff sim benches/crossings.toml BENCH --corner CROSSING --samples
0`` for each I/Q bench and both crossings at commit 45eac37 (the I/Q core is the same
as at commit 4921b12). Two rows miss there. The trim range is 22.12 and
22.00 dB below the LO port, as at ff_wcs, with 0.196 and 0.198 V of quad
drive in high-linearity mode. The largest LV voltage of the power-up is
1.336 V at slow_hot_high, against at most 1.32 V, across the I DAC's
plus-side keeper 134 ns into the supply ramp with VDDD absent (1.205 V
with VDDD first). Both stay on the open list. The other rows hold: low-power
gain 5.33 and 5.52 dB, image 46.7 and 46.1 dB, high-linearity OP1dB -2.15
and -1.77 dBm, largest V_CE 1.511 and 1.522 V, largest DNL 0.033 and
0.004 LSB, and power-up stress 0.023 % at most. The image at full scale has
no figure at a crossing. With IREF absent either DAC carries tens of pA
there, which signoff takes for a figure printed without its unit's prefix,
so the bench lists that figure in ``as_printed``.

CPU-minutes per bench
---------------------

ngspice 45 on this machine answers ``rusage`` with elapsed time only, so
every ngspice run closes with ``rusage totalcputime``, and ``make
cputime`` tallies those totals per bench after a whole run, beside the
kernel CPU time that the command benches print for each process. With
more processes than cores the elapsed figure runs two to three times the
CPU time. ``.ci/run`` itself prints the CPU time of every process on the
machine over the whole run, from ``/proc/stat``, against the budget of
200 CPU-minutes, so that every run states it.

The whole run of ``.ci/run`` on a clean clone of commit a088810 with an
empty HOME (extracted single core, I/Q schematic) ended in SIGNOFF PASS
for both configurations. It took 2023 s on 8 cores (``make test`` 2020 s)
and 263.2 CPU-minutes in all processes, over the budget of 200. Its ``make
cputime``, beside the kernel CPU-minutes of the run of commit c78ce37:

.. list-table::
   :header-rows: 1

   * - Bench
     - Processes
     - ngspice elapsed minutes
     - Kernel CPU-minutes
     - Commit c78ce37
   * - compression
     - 24
     - 59.5
     - 12.5
     - 11.6
   * - conversion
     - 3
     - 12.9
     - not printed (deck bench)
     - not printed (deck bench)
   * - if_response
     - 18
     - 76.1
     - 29.9
     - 25.7
   * - isolation
     - 20
     - 14.8
     - not printed (deck bench)
     - not printed (deck bench)
   * - mode_pin
     - 3
     - 0.5
     - not printed (deck bench)
     - not printed (deck bench)
   * - model
     - 72
     - 66.7
     - 28.2
     - 24.2
   * - model_filter
     - 12
     - 0.5
     - 0.2
     - 0.2
   * - powerup
     - 2
     - 1.1
     - 0.8
     - 0.8
   * - iq_conversion
     - 50
     - 136.8
     - 56.7
     - 43.2
   * - iq_compression
     - 38
     - 144.8
     - 38.4
     - 25.3
   * - trim
     - 269
     - 188.3
     - 55.7
     - 35.1
   * - trim_dac
     - 23
     - 12.2
     - 11.2
     - 8.2
   * - iq_powerup
     - 18
     - 2.6
     - 1.5
     - 1.1
   * - faults: crossed_lo (conversion)
     - 1
     - 1.5
     - not printed (deck bench)
     - not printed (deck bench)
   * - faults: filter_cap (model_filter)
     - 12
     - 0.5
     - 0.2
     - 0.2
   * - faults: swapped_quadrature (iq_conversion)
     - 6
     - 7.3
     - 6.5
     - 4.5
   * - faults: dac_unit_open (trim_dac)
     - 3
     - 1.7
     - 1.5
     - 1.0

The command benches took 243.4 kernel CPU-minutes of the 263.2. Every
bench took 1.1 to 1.6 times the CPU of the run of commit c78ce37, and the
I/Q benches, whose circuit and decks did not change, 1.3 to 1.6 times.
The nominal ``iq_conversion`` runs at the typical corner, run again on this machine
with nothing else running (``signoff sim signoff/upmixer.toml iq_conversion
--corner tt --samples 0``), took 66 to 73 s of CPU each at commit 78c6438
and 68 to 78 s at commit a088810, 131 and 133 s for the longest. So this
machine runs the same work slower than the one that recorded 197.8
CPU-minutes, and on 2 such cores the whole CI would take
about 132 minutes against CI's 120. A second whole run, on a clean clone
of commit 4d5fdc7 beside the locked files (the lock compared and passed),
gave every figure of the first to the last digit, SIGNOFF PASS for both
configurations, 2350 s and 305.5 CPU-minutes, so the machine's own speed
moves the total by a sixth between runs. The budget is on the open list
until the CI is cut again.

The whole CI once took about 388 CPU-minutes. The saving to 197.8 came in
three recorded steps, each in its own note above:

- the trim DACs without logic (DAC lines from the trim register), about a
  quarter off every I/Q transient;
- the compression steps searched from the input P1dB (Compression steps
  searched from the input P1dB), 8 drive steps instead of 23 at the
  typical corner of the single mixer;
- shorter runs where the figures allow it: the LO runs ended once settled
  and a 0.5 ps step in the trim runs (LO runs read over 12 periods, Floor
  of the trimmed figures), the IF band on a 100 MHz grid, the single
  conversion window and the model bench's windows.

What did not save time, and stays, is in I/Q conversion start, Trim DACs
set the time of every I/Q run and the attempt with two points a code in
Trim DAC bench on the core. The DAC stays transistors in every RF bench.
The drawn I/Q core adds extracted capacitance to every I/Q run, so its
runs will take longer than these on the schematic.
