# W-band up-conversion mixer

This repository holds two products in IHP SG13G2 for the transmit channels of an E/W-band phased-array transmitter. Both convert a 1.25 GHz IF to the 91.25 GHz upper sideband of a 90 GHz LO, drive 50 ohm through a transformer balun, take a static MODE pin for low-power or high-linearity bias, and run from 2.2 to 2.6 V over -40 to 85 C. The circuits are hand-written SPICE on the kit's devices.

The IF input network of both is a doubly terminated second-order Butterworth low-pass whose damping resistor is the 100 ohm differential rppd termination. Its centre tap carries the gm bias, so one network matches the IF port, biases the gm pair and rejects the IF DAC's harmonics without peaking.

## Up-conversion mixer (`upmixer`)

A double-balanced active mixer: a degenerated gm pair, a Gilbert quad, a limiting LO buffer whose loads set the quad base level, and a bias block. Its core `upmixer_core` is drawn and every row is simulated on its extracted netlist.

```
 IFP/IFN --if_network--+- gm_pair -- quad -- out_balun -- RFOUT (50 ohm)
 (100 ohm diff)        | (VBGM)       | bases
 LOP/LON --lo_network--+- lo_buffer --+-- lo_tank
 (3 dBm, 100 ohm diff) | (VBLO)
 IREF, MODE ---------- bias -- VBGM, VBLO, keep-alive, PTAT tail
```

## I/Q up-converter (`upmixer_iq`)

An image-reject up-converter built from the same blocks. Two channels, each an IF network, a gm pair and a quad, share one LO buffer through a two-stage RC polyphase split, and their quads join at one balun, so the upper sidebands add and the lower sidebands cancel. Drive the Q port 90 degrees ahead of the I port (Q = sin(wt + 90), I = sin(wt)) for the upper sideband. A current-steering trim DAC per channel steers a constant current between its quad's emitter nodes, so the two 8-bit codes TI and TQ (offset binary, 128 the middle code) move the LO feedthrough along the two LO axes and cancel it. The trim register drives each code into the core as six binary bits and three thermometer segments, each a true and a complement line at 1.2 V CMOS from VDDD, so the DACs hold no logic. The core `iq_core` is a schematic with estimated wire loads until it is drawn.

```
 IFIP/IFIN --if_network-- gm_pair --(trim_dac I)-- quad I --+
 IFQP/IFQN --if_network-- gm_pair --(trim_dac Q)-- quad Q --+-- out_balun_iq -- RFOUT
                                                     ^ bases of I and Q
 LOP/LON --lo_network-- lo_buffer_iq --+-- quad_split --+-- lo_tank I, lo_tank Q
                                       +-- lo_tank_ct (centre tap feeds the buffer)
 IREF, MODE -- bias, gm_replica -- VBGM (both IF networks), VBLO, tail, keep-alive
 IREF -- trim_bias -- cascode gates and unit reference of both DACs
 TI and TQ lines (true and complement) -- trim_dac I, trim_dac Q
```

## Results

The table is signoff's spec table of `signoff run signoff/upmixer.toml` in `.ci/run` on a clean clone of commit a088810, over the typical, slow and fast corners, which ended in SIGNOFF PASS. Every single-mixer transistor figure comes from the extracted layout: the drawn core as signoff extracts it (transistors, resistors, capacitors and wiring capacitance), inside the top cell's lumped IF network, LO tank and balun. Rows that begin with "Model" come from the Verilog-A model, fitted at each corner from the extracted transistors by the `model` bench. The LO isolation samples draw one mismatch per quad switch, because the extraction merges each switch's four devices into one, so that figure is pessimistic. Rows that begin with "I/Q" come from the schematic of `iq_core` with estimated wire loads ("met on the schematic"), since the I/Q core is not drawn yet; their mismatch rows run 20 samples at the typical corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit up-converts, both modes, typical corner | at least -3 | 6.4648 | dB | tt | 6.4648 | 6.4648 | met |
| Whole circuit up-converts, both modes, every corner | at least -3 | 5.8727 | dB | fast | 5.8727 | 6.6967 | met |
| SSB conversion gain, low-power mode | at least -3 | 5.8727 | dB | fast | 5.8727 | 6.6967 | met |
| Output 1 dB compression, high-linearity mode | at least -4 | -1.5521 | dBm | slow | -1.5521 | 0.237 | met |
| High-linearity OP1dB above low-power OP1dB | at least 3 | 4.6761 | dB | tt | 4.6761 | 4.6761 | met |
| Gain at 1.25 GHz IF above gain at 2.5 GHz IF, worse mode | at least 5 | 5.6239 | dB | fast | 5.6239 | 7.2643 | met |
| Gain spread from 0.1 to 1.25 GHz IF, worse mode | at most 2 | 1.6404 | dB | slow | 1.0953 | 1.6404 | met |
| Largest gain rise toward higher IF from 0.1 to 1.25 GHz (monotonic, no peaking, 0.1 dB resolution) | at most 0.1 | 0.01277 | dB | fast | 0.0025804 | 0.01277 | met |
| LO-to-RF isolation at 90 GHz, untrimmed, worse mode, per mismatch sample | at least 25 | 28.038 | dB | tt sample 20 | 28.038 | 48.38 | met |
| Supply power, high-linearity mode | at most 75 | 70.176 | mW | tt | 70.176 | 70.176 | met |
| Largest collector-emitter voltage of any npn13G2, both modes, drive up to 3 dB beyond input P1dB | at most 1.6 | 1.5269 | V | fast | 1.4814 | 1.5269 | met |
| Verilog-A model against transistors on conversion gain, worse mode | at most 1 | 0.20045 | dB | slow | 0.08368 | 0.20045 | met |
| SSB conversion gain, low-power mode (stretch) | at least 2 | 6.4648 | dB | tt | 6.4648 | 6.4648 | met (stretch) |
| Gain at 1.25 GHz IF above gain at 3.75 GHz IF (stretch) | at least 12 | 12.824 | dB | tt | 12.824 | 12.824 | met (stretch) |
| I/Q: whole circuit up-converts to the upper sideband, both modes, typical corner | at least -3 | 9.8757 | dB | tt | 9.8757 | 9.8757 | met on the schematic |
| I/Q: upper-sideband conversion gain, low-power mode | at least 0 | 8.9677 | dB | fast | 8.9677 | 10.496 | met on the schematic |
| I/Q: lower sideband below the upper sideband, untrimmed image, worse mode | at least 30 | 38.825 | dB | tt | 38.825 | 44.526 | met on the schematic |
| I/Q: lower sideband below the upper sideband, worse mode, per mismatch sample | at least 25 | 28.817 | dB | tt sample 20 | 28.817 | 42.489 | met on the schematic |
| I/Q: supply power, high-linearity mode | at most 150 | 136.51 | mW | tt | 136.51 | 136.51 | met on the schematic |
| I/Q: output 1 dB compression on the upper sideband, high-linearity mode | at least -4 | 1.2901 | dBm | slow | 1.2901 | 3.2626 | met on the schematic |
| I/Q: largest collector-emitter voltage of any npn13G2, both modes, drive to 3 dB beyond input P1dB, trim at the middle code and at full scale of either sign | at most 1.6 | 1.5144 | V | slow | 1.4935 | 1.5144 | met on the schematic |
| I/Q: LO-to-RF isolation at 90 GHz below the LO port power, trim at the middle code, worse mode, per mismatch sample | at least 25 | 29.801 | dB | tt sample 1 | 29.801 | 44.947 | met on the schematic |
| I/Q: LO-to-RF isolation after the trim search, each mode with its own code pair, worse mode, per mismatch sample | at least 50 | 62.075 | dB | tt sample 3 | 62.075 | 70.45 | met on the schematic |
| I/Q: LO-to-RF isolation at -40 and 85 C with the code pairs trimmed at 27 C, worse case, per mismatch sample | at least 40 | 51.308 | dB | tt sample 1 | 51.308 | 61.999 | met on the schematic |
| I/Q: LO at RFOUT below the LO port with one trim axis at full scale, smaller axis, worse mode (the trim cancels a leak this far below the port) | at most 20 | 19.105 | dB | slow | 17.485 | 19.105 | met on the schematic |
| I/Q: trim DAC largest differential nonlinearity of either channel over every code | at most 1 | 0.0054357 | LSB | fast | 0.003089 | 0.0054357 | met on the schematic |
| I/Q: trim DAC largest differential nonlinearity, per mismatch sample | at most 1 | 0.28016 | LSB | tt sample 4 | 0.10488 | 0.28016 | met on the schematic |
| I/Q: upper-sideband conversion gain, low-power mode (stretch) | at least 6 | 9.8757 | dB | tt | 9.8757 | 9.8757 | met on the schematic (stretch) |
| I/Q: untrimmed image rejection (stretch) | at least 35 | 38.825 | dB | tt | 38.825 | 44.526 | met on the schematic (stretch) |
| I/Q: LO-to-RF isolation after the trim search, per mismatch sample (stretch) | at least 60 | 62.075 | dB | tt sample 3 | 62.075 | 70.45 | met on the schematic (stretch) |
| I/Q: output 1 dB compression, high-linearity mode (stretch) | at least 2 | 2.4016 | dBm | tt | 2.4016 | 2.4016 | met on the schematic (stretch) |
| gm pair current, MODE at 0 V (low power near 10 mA, high linearity near 20 mA) | at most 14 | 9.9553 | mA | fast | 9.8183 | 9.9553 | met |
| gm pair current, MODE open | at most 14 | 9.9553 | mA | fast | 9.8183 | 9.9553 | met |
| gm pair current, MODE at VCC | at least 14 | 19.584 | mA | slow | 19.584 | 20.341 | met |
| LO buffer pair current with a ground-referenced LO source | at least 3 | 5.5996 | mA | slow | 5.5996 | 7.1318 | met |
| Largest V_CE of any npn13G2, supply and IREF ramped together | at most 1.6 | 1.3031 | V | fast | 1.3031 | 1.3031 | met |
| Largest collector current of any npn13G2 while its V_CE is above 1.6 V, share of its operating current, IREF ramped with the supply | at most 1 | 0 | % | fast | 0 | 0 | met |
| As above, IREF 1 us after the supply | at most 1 | 0.002996 | % | fast | 0.002996 | 0.002996 | met |
| As above, IREF absent | at most 1 | 0.0029958 | % | fast | 0.0029958 | 0.0029958 | met |
| Supply current with IREF absent, so no npn13G2 conducts | at most 100 | 2.4442 | uA | fast | 2.4442 | 2.4442 | met |
| I/Q: largest V_CE of any npn13G2, IREF ramped with or before VCC, VDDD before them, with them or absent | at most 1.6 | 1.3241 | V | fast | 1.3241 | 1.3241 | met on the schematic |
| I/Q: largest collector current of any npn13G2 while its V_CE is above 1.6 V, share of its operating current, VCC 0.5 us before VDDD and IREF | at most 1 | 0.016411 | % | fast | 0.016411 | 0.016411 | met on the schematic |
| I/Q: as above, VDDD 0.5 us before VCC and IREF | at most 1 | 0 | % | fast | 0 | 0 | met on the schematic |
| I/Q: as above, IREF 0.5 us before VCC and VDDD | at most 1 | 0 | % | fast | 0 | 0 | met on the schematic |
| I/Q: as above, IREF 1 us after VCC and VDDD | at most 1 | 0.015002 | % | fast | 0.015002 | 0.015002 | met on the schematic |
| I/Q: as above, IREF absent | at most 1 | 0.003308 | % | fast | 0.003308 | 0.003308 | met on the schematic |
| I/Q: as above, VDDD absent | at most 1 | 0 | % | fast | 0 | 0 | met on the schematic |
| I/Q: supply current with IREF absent, so no npn13G2 conducts | at most 100 | 6.9806 | uA | fast | 6.9806 | 6.9806 | met on the schematic |
| I/Q: current of either trim DAC with IREF absent, whatever VDDD and the code (a step is about 17 uA) | at most 1 | 0.39695 | uA | fast | 0.39695 | 0.39695 | met on the schematic |
| I/Q: largest gate-source, drain-source or gate-drain voltage of any LV MOS of the trim DACs and their bias, every power-up order, both DACs at full scale of either sign | at most 1.32 | 1.3034 | V | fast | 1.3034 | 1.3034 | met on the schematic |
| Model: SSB conversion gain, low-power mode | at least -3 | 5.8391 | dB | fast | 5.8391 | 6.7101 | met |
| Model: output 1 dB compression, high-linearity mode | at least -4 | -1.6007 | dBm | slow | -1.6007 | 0.2213 | met |
| Model: high-linearity OP1dB above low-power OP1dB | at least 3 | 4.6285 | dB | tt | 4.6285 | 4.6285 | met |
| Model: gain at 1.25 GHz IF above gain at 2.5 GHz IF | at least 5 | 5.6645 | dB | fast | 5.6645 | 7.078 | met |
| Model: gain spread from 0.1 to 1.25 GHz IF | at most 2 | 1.5179 | dB | slow | 1.1745 | 1.5179 | met |
| Model: largest gain rise toward higher IF from 0.1 to 1.25 GHz | at most 0.1 | 0 | dB | tt | 0 | 0 | met |
| Model: gain at 1.25 GHz IF above gain at 3.75 GHz IF (stretch) | at least 12 | 12.678 | dB | tt | 12.678 | 12.678 | met (stretch) |
| I/Q: lower sideband below the upper sideband with both trim DACs at full scale of either sign, worse mode | at least 30 | 38.586 | dB | tt | 38.586 | 38.586 | met on the schematic |

`signoff run signoff/core.toml` in the same run checks the drawn single core alone: zero DRC errors, an LVS match, 37 268 um2, and the planted emitter-strap fault caught. The planted faults (a crossed LO pair, an IF shunt capacitor at half value, the quadrature split's outputs swapped and one trim DAC segment left open) are caught by function_tt, model_reject_2g5, iq_function_tt and iq_dac_dnl. Five `trim` processes found no operating point at first and ran again with gmin steps of two, as the design notes describe.

The whole CI took 2023 s (33.7 min) on 8 cores and 263.2 CPU-minutes in all processes, over its budget of 200. Every bench took 1.1 to 1.6 times the CPU of the run of commit c78ce37 (197.8 CPU-minutes), the unchanged I/Q benches the most, and the nominal `iq_conversion` runs of commit 78c6438 take as long on this machine as those of this commit (66 to 73 s each), so the rise comes from the machine. On 2 such cores the CI would take about 132 minutes against CI's 120, and a second run of the same work (commit 4d5fdc7) took 305.5 CPU-minutes, so the budget is on the open list. `.ci/run` prints both figures at its end, and `make cputime` gives the ngspice time of each bench. The I/Q power-up in every order of VCC, VDDD and IREF holds every npn13G2 under 0.02 % of its operating current above 1.6 V of V_CE at the fast corner, and every LV device of the trim DACs within 1.32 V. `make crossings` runs the block benches at six crossings of the corner ranges, two of them the slow corner at 85 C. Every single-mixer row holds there, with a high-linearity OP1dB of -3.70 dBm at the slow corner at 85 C and 2.2 V. The I/Q benches miss the trim range where the wcs bipolars run hot (22.0 to 22.1 dB against at most 20 dB) and the LV limit of the power-up at the slow corner at 85 C and 2.6 V (1.336 V against 1.32 V). The design notes give the tables.

`signoff/pending` lists what is still open: the drawn I/Q core with its extracted device count (IQ6), split drawing (IQ7) and DAC rail (IQ8), the trim register and its fault, the load-and-trim run, the I/Q model and datasheet, the floor of the trimmed figures (the trim runs at `reltol=1e-4` sit 69.6 dB below the LO port from a run at `reltol=1e-5` at worst, against 70 dB) the trim range at the crossings where the wcs bipolars run hot, the LV limit of the I/Q power-up at one crossing, and the CI's CPU-minutes on this machine. The model's long IF sweep, two-tone OIP3 and compression are recorded in Model records, which `make model-records` writes under `doc/`.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, OpenVAF, Python 3.11, KLayout's Python module in the interpreter that `$PYTHON_EXE` names, Magic, netgen and the `signoff` command. `signoff` is the project's sign-off tool and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

Run the main job, the conversion bench at the typical corner:

```
make conversion
```

Run the tests, which are the pytest tests followed by the whole sign-off of both configurations, the mixer (`signoff/upmixer.toml`) and the drawn core alone (`signoff/core.toml`):

```
make test
```

Both commands install the Python packages in `requirements.txt` first, draw the core (`make layout`, which writes `build/layout/upmixer_core.gds`) and compile the Verilog-A model (`make model`, which writes `build/model/upmixer.osdi`). Every mixer bench simulates the netlist that signoff extracts from that drawing. `make bench BENCH=compression CORNER=slow` runs one bench at one corner, `make model-records` fits the model at every corner and records its long IF sweep, two-tone OIP3 and compression in Model records, `make crossings` runs the block benches at the crossings of the corner ranges, `make layout-plot` redraws the layout picture, `make tables` regenerates the npn13G2 device tables, `make quad-drive` runs the quad's gain against LO drive at the three corners, and `make cputime` tallies ngspice's run time per bench after a whole sign-off run. The I/Q benches simulate `iq_core` as its schematic.

## Ports

| Port | Direction | Level | Note |
|---|---|---|---|
| IFP, IFN | input | DC about 1.0 V, set on chip | 100 ohm differential source, floating or AC-coupled |
| LOP, LON | input | 3 dBm available at 90 GHz | 100 ohm differential source, AC-coupled on chip |
| RFOUT | output | 50 ohm single-ended | balun secondary, other end grounded |
| IREF | input | 100 uA into the chip | may come before, with or after VCC; without it the core is held off; keep it while VCC is up |
| MODE | input | below 0.4 V low power, above 1.6 V high linearity | 100 kohm pull-down, so an open pin selects low power |
| VCC, GND | supply | 2.2 to 2.6 V | |

The I/Q up-converter has the same LO, RFOUT, IREF, MODE and supply ports, and these besides.

| Port | Direction | Level | Note |
|---|---|---|---|
| IFIP, IFIN, IFQP, IFQN | input | as IFP and IFN | two 100 ohm differential sources, Q 90 degrees ahead of I for the upper sideband |
| TI0, TI0N to TI5, TI5N | input | 1.2 V CMOS from VDDD | bits 0 to 5 of TI as true and complement lines, 1 to 32 units |
| TIS1, TIS1N to TIS3, TIS3N | input | 1.2 V CMOS from VDDD | thermometer segments of TI (bits 6 and 7), 64 units each, segment n on from code 64n |
| TQ0, TQ0N to TQS3, TQS3N | input | 1.2 V CMOS from VDDD | the same lines for TQ |

VDDD (1.08 to 1.32 V) is the trim register's supply and may come before or after VCC. It does not enter the core, and with IREF absent either DAC carries under 1 uA whatever its lines.

## Repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the cores `upmixer_core` and `iq_core` and the top cells `upmixer` and `upmixer_iq` |
| `benches/` | the ngspice decks of every bench, named after their bench (Python starts copies of them with their parameters side by side), the fixtures of both top cells, the device-table decks, the crossings configuration and the block benches run outside CI |
| `upmixer/` | measurement functions, bench post-processing, the benches run one deck a mode, the I/Q benches and trim search, the trim DAC bench, the CPU-time tally, the model fit and its benches, the model records, the crossings run, device tables and plots |
| `model/` | the Verilog-A model of the top cell |
| `layout/` | the scripts that draw the core from the kit's PCells on one set of drawing primitives, and its picture |
| `signoff/` | the mixer's sign-off configuration, the drawn core's, the locked limits and the open list |
| `tests/` | pytest tests of the measurement functions, model fit, probe tables, crossings table and device tables, and the planted faults |
| `doc/` | datasheet, model records, design review and design notes |
