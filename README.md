# W-band up-conversion mixer

This is a double-balanced active up-conversion mixer in IHP SG13G2 for one transmit channel of an E/W-band phased-array transmitter. It converts a 1.25 GHz IF to the 91.25 GHz upper sideband of a 90 GHz LO and drives 50 ohm through a transformer balun. A static MODE pin selects low-power or high-linearity bias. The circuit is hand-written SPICE on the kit's devices and runs from 2.2 to 2.6 V over -40 to 85 C.

The IF input network is a doubly terminated second-order Butterworth low-pass whose damping resistor is the 100 ohm differential rppd termination. Its centre tap carries the gm bias, so one network matches the IF port, biases the gm pair and rejects the IF DAC's harmonics without peaking.

```
 IFP/IFN --if_network--+- gm_pair -- quad -- out_balun -- RFOUT (50 ohm)
 (100 ohm diff)        | (VBGM)       | bases
 LOP/LON --lo_network--+- lo_buffer --+-- lo_tank
 (3 dBm, 100 ohm diff) | (VBLO)
 IREF, MODE ---------- bias -- VBGM, VBLO, keep-alive, PTAT tail
```

## Results

The table is signoff's spec table of `signoff run signoff/upmixer.toml` on commit b29a962, over the typical, slow and fast corners. Every figure comes from the schematic (transistors with estimated wire loads). The core is not drawn yet, so no figure comes from an extracted layout, and the model row is not measured.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit up-converts, both modes, typical corner | at least -3 | 3.8974 | dB | tt | 3.8974 | 3.8974 | met on the schematic |
| Whole circuit up-converts, both modes, every corner | at least -3 | 3.5013 | dB | slow | 3.5013 | 3.8974 | met on the schematic |
| SSB conversion gain, low-power mode | at least -3 | 3.5013 | dB | slow | 3.5013 | 3.8974 | met on the schematic |
| Output 1 dB compression, high-linearity mode | at least -4 | -2.711 | dBm | slow | -2.711 | -0.30227 | met on the schematic |
| High-linearity OP1dB above low-power OP1dB | at least 3 | 5.0035 | dB | tt | 5.0035 | 5.0035 | met on the schematic |
| Gain at 1.25 GHz IF above gain at 2.5 GHz IF, worse mode | at least 5 | 5.4313 | dB | fast | 5.4313 | 7.0992 | met on the schematic |
| Gain spread from 0.1 to 1.25 GHz IF, worse mode | at most 2 | 1.63 | dB | slow | 1.1284 | 1.63 | met on the schematic |
| Largest gain rise toward higher IF from 0.1 to 1.25 GHz (monotonic, no peaking, 0.1 dB resolution) | at most 0.1 | 0 | dB | tt | 0 | 0 | met on the schematic |
| LO-to-RF isolation at 90 GHz, untrimmed, worse mode, per mismatch sample | at least 25 | 27.176 | dB | tt sample 9 | 27.176 | 61.555 | met on the schematic |
| Supply power, high-linearity mode | at most 75 | 67.576 | mW | tt | 67.576 | 67.576 | met on the schematic |
| Largest collector-emitter voltage of any npn13G2, both modes, drive up to 3 dB beyond input P1dB | at most 1.6 | 1.5145 | V | fast | 1.4682 | 1.5145 | met on the schematic |
| Verilog-A model against transistors on conversion gain, worse mode | at most 1 |  | dB |  |  |  | not measured |
| SSB conversion gain, low-power mode (stretch) | at least 2 | 3.8974 | dB | tt | 3.8974 | 3.8974 | met on the schematic (stretch) |
| Gain at 1.25 GHz IF above gain at 3.75 GHz IF (stretch) | at least 12 | 12.65 | dB | tt | 12.65 | 12.65 | met on the schematic (stretch) |
| gm pair current, MODE at 0 V (low power near 10 mA, high linearity near 20 mA) | at most 14 | 9.4122 | mA | fast | 9.2683 | 9.4122 | met on the schematic |
| gm pair current, MODE open | at most 14 | 9.4122 | mA | fast | 9.2683 | 9.4122 | met on the schematic |
| gm pair current, MODE at VCC | at least 14 | 18.233 | mA | slow | 18.233 | 18.939 | met on the schematic |
| LO buffer tail current with a ground-referenced LO source | at least 3 | 5.5863 | mA | slow | 5.5863 | 6.9779 | met on the schematic |
| Largest V_CE of any npn13G2, supply and IREF ramped together | at most 1.6 | 1.3284 | V | fast | 1.3284 | 1.3284 | met on the schematic |
| Supply current with IREF absent, so no npn13G2 conducts | at most 100 | 22.678 | uA | fast | 22.678 | 22.678 | met on the schematic |

The drawn core, the Verilog-A model with its agreement row, the planted faults and the runs at the crossings of the specification's ranges are not built yet. They stand in `signoff/pending`, which CI prints.

## Getting started

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Python 3.11 and the `signoff` command. `signoff` is the project's sign-off tool and is not part of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`.

Run the main job, the conversion bench at the typical corner:

```
make conversion
```

Run the tests, which are the pytest tests followed by the whole sign-off:

```
make test
```

Both commands install the Python packages in `requirements.txt` first. `make bench BENCH=compression CORNER=slow` runs one bench at one corner, and `make tables` regenerates the npn13G2 device tables.

## Ports

| Port | Direction | Level | Note |
|---|---|---|---|
| IFP, IFN | input | DC about 1.0 V, set on chip | 100 ohm differential source, floating or AC-coupled |
| LOP, LON | input | 3 dBm available at 90 GHz | 100 ohm differential source, AC-coupled on chip |
| RFOUT | output | 50 ohm single-ended | balun secondary, other end grounded |
| IREF | input | 100 uA into the chip | must be present whenever VCC is above 1 V |
| MODE | input | below 0.4 V low power, above 1.6 V high linearity | 100 kohm pull-down, so an open pin selects low power |
| VCC, GND | supply | 2.2 to 2.6 V | |

## Repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the core `upmixer_core` and the top cell `upmixer` |
| `benches/` | ngspice testbenches named after the figures they print, and the device-table decks |
| `upmixer/` | measurement functions, bench post-processing, device tables and plots |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `tests/` | pytest tests of the measurement functions and device tables |
| `doc/` | datasheet, design review and design notes |
