"""Trim DAC bench and its differential nonlinearity"""

import os
import sys
from pathlib import Path

import numpy as np

from . import post
from .benches import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CELLS = [ROOT / "cells" / "trim_bias.spice", ROOT / "cells" / "trim_dac.spice"]
BITS = 8
CODES = 2 ** BITS
MIDDLE = CODES // 2
CHANNELS = ("i", "q")
OUTPUT = "dac.txt"

# quad emitter level of each corner, from the DAC headroom budget
LEVELS = {"tt": 1.2, "slow": 1.0, "fast": 1.4}

# a code bit is read as set above half the trim supply
BIT_THRESHOLD = 0.5


class DacError(ValueError):
    pass


def dnl_lsb(outputs):
    """Largest |DNL| over every code step, in average steps."""
    values = np.asarray(outputs, dtype=float)
    if values.ndim != 1 or len(values) < 3:
        raise DacError(f"need one output a code and three codes or more, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise DacError("DAC outputs must be finite")
    step = (values[-1] - values[0]) / (len(values) - 1)
    if step == 0:
        raise DacError("the DAC output does not move over its codes")
    return float(np.max(np.abs(np.diff(values) / step - 1.0)))


def worst_channel(channels):
    """The channel with the largest |DNL| and that DNL; the first listed wins a tie."""
    if not channels:
        raise DacError("no channel given")
    found = {name: dnl_lsb(values) for name, values in channels.items()}
    name = max(found, key=found.get)
    return name, found[name]


def decode(bits, high):
    """Codes from bit-source voltages, one row a point and bit 0 first."""
    levels = np.asarray(bits, dtype=float) / high
    if np.any((levels > 0.1) & (levels < 0.9)):
        raise DacError("a code bit sits between the logic levels")
    return ((levels > BIT_THRESHOLD).astype(int) << np.arange(levels.shape[1])).sum(axis=1)


def read_points(path, high, codes=CODES):
    """Sink currents of every source at every code, as {source: array} in code order.

    The file is ngspice wrdata output appended once a code, so its header repeats."""
    path = Path(path)
    if not path.is_file():
        raise DacError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise DacError(f"{path}: empty file")
    header = rows[0]
    data = []
    for number, row in enumerate(rows[1:], start=2):
        if row == header:
            continue
        if len(row) != len(header):
            raise DacError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        try:
            data.append([float(field) for field in row])
        except ValueError:
            raise DacError(f"{path}:{number}: non-numeric field") from None
    if len(data) != codes:
        raise DacError(f"{path}: {len(data)} points, {codes} codes expected")
    data = np.array(data)
    if not np.all(np.isfinite(data)):
        raise DacError(f"{path}: NaN or infinite value")

    # the points must step through every code in order
    names = [f"v(bs{bit})" for bit in range(BITS)]
    if not set(names) <= set(header):
        raise DacError(f"{path}: no code bit columns v(bs0) to v(bs{BITS - 1})")
    found = decode(data[:, [header.index(name) for name in names]], high)
    if not np.array_equal(found, np.arange(codes)):
        raise DacError(f"{path}: the points do not step through codes 0 to {codes - 1} in order")

    # a source's current flows into the DAC, so the DAC sinks its negative
    currents = {}
    for channel in CHANNELS:
        for side in "pn":
            column = f"i(v{channel}{side})"
            if column not in header:
                raise DacError(f"{path}: no column {column}")
            currents[f"{channel}{side}"] = -data[:, header.index(column)]
    return currents


def channel_figures(channel, plus, minus):
    """Full scale, step, middle code, sum movement and DNL of one channel."""
    difference = plus - minus
    total = plus + minus
    step = (difference[-1] - difference[0]) / (len(difference) - 1)
    return difference, {
        f"full_scale_{channel}_ma": difference[-1] * 1e3,
        f"full_scale_neg_{channel}_ma": difference[0] * 1e3,
        f"step_{channel}_ua": step * 1e6,
        f"middle_{channel}_ua": difference[MIDDLE] * 1e6,
        f"sum_{channel}_ma": total.mean() * 1e3,
        f"sum_change_{channel}_ua": np.ptp(total) * 1e6,
        f"dnl_{channel}_lsb": dnl_lsb(difference),
    }


def deck(level, vddd):
    sides = "\n".join(f"V{channel}{side} c{side}{channel} 0 {level}" for channel in CHANNELS for side in "pn")
    sources = "\n".join(f"VB{bit} bs{bit} 0 0\nRB{bit}I bs{bit} t{bit}i 100\nRB{bit}Q bs{bit} t{bit}q 100" for bit in range(BITS))
    pins = " ".join(f"t{bit}{{channel}}" for bit in range(BITS))
    dacs = "\n".join(f"XDAC{channel.upper()} cp{channel} cn{channel} {pins.format(channel=channel)} vcb vcl vref vddd 0 trim_dac" for channel in CHANNELS)
    setting = "\n".join(f"  alter vb{bit} dc = vddd*(floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))" for bit in range(BITS))
    vectors = " ".join([*(f"v(bs{bit})" for bit in range(BITS)), *(f"i(v{channel}{side})" for channel in CHANNELS for side in "pn")])
    includes = "\n".join(f".include {cell}" for cell in CELLS)
    return f"""* trim DAC pair at every code, quad emitters at {level} V

.include {os.environ["SIGNOFF_HEADER"]}
{includes}

* supplies
VCC vcc 0 {{vdd}}
VDDD vddd 0 {{vddd}}

* IREF diode fed by a 100 uA source of 1 Mohm, set for 100 uA at 1.06 V
IREF 0 kgate 101.06u
RIREF kgate 0 1meg
XMR kgate kgate 0 0 sg13_hv_nmos w=10u l=1u ng=1

* quad emitter nodes
{sides}

* code bits, one source a bit for both channels
{sources}

* the shared bias and both DACs
XBIAS vcb vcl vref kgate vcc 0 trim_bias
{dacs}

* Solve each code from scratch by gmin stepping: a DC sweep or an operating point that starts
* from the last code fails on every logic edge with these models and costs more.
.option noopiter gminfactor=2 gmin=1e-10

.control
set wr_singlescale
set wr_vecnames
set appendwrite
let vddd = {vddd}
let code = 0
while code < {CODES}
{setting}
  op
  wrdata {OUTPUT} {vectors}
  destroy all
  let code = code + 1
end
rusage totiter
rusage time
.endc

.end
"""


def bench(folder, corner, vddd):
    if corner not in LEVELS:
        raise DacError(f"no quad emitter level for corner {corner!r}")
    level = LEVELS[corner]
    run = folder / "dac"
    (run / OUTPUT).unlink(missing_ok=True)
    run_ngspice(run, f"trim_dac at {level} V", deck(level, vddd), [OUTPUT])
    currents = read_points(run / OUTPUT, vddd)

    # both channels, then the worse
    figures, channels = {}, {}
    for channel in CHANNELS:
        channels[channel], found = channel_figures(channel, currents[f"{channel}p"], currents[f"{channel}n"])
        print(f"{channel}: full scale {found[f'full_scale_{channel}_ma']:.4f} and {found[f'full_scale_neg_{channel}_ma']:.4f} mA, "
              f"step {found[f'step_{channel}_ua']:.3f} uA, middle code {found[f'middle_{channel}_ua']:.3f} uA, "
              f"sum {found[f'sum_{channel}_ma']:.4f} mA moving {found[f'sum_change_{channel}_ua']:.3f} uA, "
              f"DNL {found[f'dnl_{channel}_lsb']:.4f} LSB")
        figures |= found
    name, value = worst_channel(channels)
    print(f"largest |DNL| {value:.4f} LSB in channel {name}, quad emitters at {level} V")
    figures["emitter_level_v"] = level
    figures["dnl_lsb"] = value
    for name, value in figures.items():
        post.report(name, value)


def main(argv):
    if len(argv) != 2 or argv[1] != "trim_dac":
        sys.exit("usage: python3 -m upmixer.dac trim_dac")
    try:
        bench(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDDD"]))
    except (DacError, RuntimeError) as error:
        sys.exit(f"trim_dac: {error}")


if __name__ == "__main__":
    main(sys.argv)
