"""Trim DAC bench on the I/Q core"""

import os
import sys
from pathlib import Path

import numpy as np

from . import decks, post
from .benches import run_all
from .iq import slower_homotopy

OUTPUT = "trim_dac.txt"
BINARY_BITS = 6
SEGMENTS = 3
CODES = 2 ** (BINARY_BITS + 2)
TOP = CODES - 1
MIDDLE = CODES // 2
CHANNELS = ("i", "q")

# trim register lines of a channel, bit 0 first, then the segments
LINE_NAMES = (*(str(bit) for bit in range(BINARY_BITS)), *(f"s{segment}" for segment in range(1, SEGMENTS + 1)))
STEERING = {"i": ("v(ilp)", "v(iln)"), "q": ("v(qlp)", "v(qln)")}
EMITTERS = {"i": ("v(xcore.gip)", "v(xcore.gin)"), "q": ("v(xcore.gqp)", "v(xcore.gqn)")}
OUTPUTS = ("i(voutp)", "i(voutn)")

# a line within this share of the trim supply from a rail has settled on a code
SETTLED = 0.05
# between these shares a settled code line is neither low nor high
LOW, HIGH = 0.1, 0.9
# a steering at this share of the largest is full
FULL_STEERING = 0.999

# Settled points of the sweep, in order: (I code, Q code, I steering, Q steering).
# Every I code with Q at code 0, every Q code with I at code 255, then the I quad flipped,
# then the Q quad flipped as well.
PLAN = ([(code, 0, 1, 1) for code in range(CODES)]
        + [(TOP, code, 1, 1) for code in range(1, CODES)]
        + [(TOP, TOP, -1, 1), (TOP, TOP, -1, -1)])

# With both quads flipped the output must mirror the unflipped one within this share of its
# level. A mismatch sample's quads do not flip into an exact mirror: on the 20 samples at the
# typical corner the flipped output moved up to 0.51 % of its level off the mirror, and 0.00 %
# on the nominal run. That moves a channel's own outputs by a constant, not their steps, so the
# DNL stays as it is. Quads that do not flip leave the output off the mirror by its whole level.
MIRROR_SHARE = 0.02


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


def line_columns(channel):
    """Column names of a channel's true and complement lines."""
    true = [f"v(t{channel}{name})" for name in LINE_NAMES]
    return true, [f"v(t{channel}{name}n)" for name in LINE_NAMES]


def settled(lines, high):
    """Rows whose every line sits at a rail, one row a point."""
    levels = np.asarray(lines, dtype=float) / high
    return np.all((np.abs(levels) < SETTLED) | (np.abs(levels - 1) < SETTLED), axis=1)


def decode(true, complement, high):
    """Codes from settled true and complement lines, one row a point, bit 0 first, segments last."""
    true = np.asarray(true, dtype=float) / high
    complement = np.asarray(complement, dtype=float) / high
    if true.ndim != 2 or true.shape[1] != len(LINE_NAMES) or complement.shape != true.shape:
        raise DacError(f"need {len(LINE_NAMES)} true and complement lines a point")
    if np.any((true > LOW) & (true < HIGH)) or np.any((complement > LOW) & (complement < HIGH)):
        raise DacError("a code line sits between the logic levels")
    set_true, set_complement = true > 0.5, complement > 0.5
    if np.any(set_true == set_complement):
        raise DacError("a true line and its complement are at the same level")
    bits, segments = set_true[:, :BINARY_BITS], set_true[:, BINARY_BITS:]
    if np.any(segments[:, 1:] > segments[:, :-1]):
        raise DacError("the segments are not thermometer coded")
    low = (bits.astype(int) << np.arange(BINARY_BITS)).sum(axis=1)
    return low + 2 ** BINARY_BITS * segments.sum(axis=1)


def read_table(path):
    """Header and rows of an ngspice wrdata file, whose header may repeat."""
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
    if not data:
        raise DacError(f"{path}: no points")
    data = np.array(data)
    if not np.all(np.isfinite(data)):
        raise DacError(f"{path}: NaN or infinite value")
    return header, data


def read_points(path, high):
    """Each channel's own output, its sum and its emitter levels at every code.

    The sweep's settled points must follow PLAN exactly. A channel's own output is its quad's
    share of outp minus outn, found from the points where its quad's steering is flipped."""
    header, data = read_table(path)
    names = [*OUTPUTS, *(name for pair in STEERING.values() for name in pair), *(name for pair in EMITTERS.values() for name in pair)]
    for channel in CHANNELS:
        true, complement = line_columns(channel)
        names += true + complement
    missing = [name for name in names if name not in header]
    if missing:
        raise DacError(f"{path}: no column {', '.join(missing)}")
    column = {name: data[:, header.index(name)] for name in names}

    # settled points: every line at a rail and both quads fully steered
    steering = {channel: column[plus] - column[minus] for channel, (plus, minus) in STEERING.items()}
    full = max(np.max(np.abs(value)) for value in steering.values())
    if not full > 0:
        raise DacError(f"{path}: the quads are not steered")
    keep = np.ones(len(data), dtype=bool)
    for channel in CHANNELS:
        true, complement = line_columns(channel)
        keep &= settled(np.column_stack([column[name] for name in true + complement]), high)
        keep &= np.abs(steering[channel]) >= FULL_STEERING * full

    # the settled points must step through the plan in order
    codes = {}
    for channel in CHANNELS:
        true, complement = line_columns(channel)
        codes[channel] = decode(np.column_stack([column[name][keep] for name in true]),
                                np.column_stack([column[name][keep] for name in complement]), high)
    found = list(zip(codes["i"], codes["q"], *(np.sign(steering[channel][keep]).astype(int) for channel in CHANNELS)))
    if found != PLAN:
        at = next((number for number, (got, want) in enumerate(zip(found, PLAN)) if got != want), min(len(found), len(PLAN)))
        raise DacError(f"{path}: {len(found)} settled points against {len(PLAN)} planned, first difference at point {at}")

    # own outputs from the flips
    difference = column[OUTPUTS[0]][keep] - column[OUTPUTS[1]][keep]
    total = column[OUTPUTS[0]][keep] + column[OUTPUTS[1]][keep]
    sweeps = {"i": slice(0, CODES), "q": slice(TOP, TOP + CODES)}
    both, flipped_i, flipped_both = difference[TOP + TOP], difference[TOP + TOP + 1], difference[TOP + TOP + 2]
    own_i_top = (both - flipped_i) / 2
    own = {"i": difference[sweeps["i"]] - difference[TOP] + own_i_top, "q": difference[sweeps["q"]] - own_i_top}
    mirror = (both + flipped_both) / 2
    if not abs(mirror) <= MIRROR_SHARE * abs(both):
        raise DacError(f"{path}: with both quads flipped the output moves {mirror * 1e6:.3f} uA off the mirror of the unflipped one")

    return {channel: {
        "own": own[channel],
        "total": total[sweeps[channel]],
        "emitter": np.minimum(*(column[name][keep][sweeps[channel]] for name in EMITTERS[channel])),
    } for channel in CHANNELS}


def channel_figures(channel, own, total, emitter):
    """Full scale, step, middle code, sum movement, emitter level and DNL of one channel."""
    step = (own[-1] - own[0]) / (len(own) - 1)
    return {
        f"full_scale_{channel}_ma": own[-1] * 1e3,
        f"full_scale_neg_{channel}_ma": own[0] * 1e3,
        f"step_{channel}_ua": step * 1e6,
        f"middle_{channel}_ua": own[MIDDLE] * 1e6,
        f"sum_change_{channel}_ua": np.ptp(total) * 1e6,
        f"emitter_level_{channel}_v": float(np.min(emitter)),
        f"dnl_{channel}_lsb": dnl_lsb(own),
    }


def bench(folder, vddd):
    run_all(folder, [("dac", decks.copy("trim_dac"), [OUTPUT])], workers=1, fallback=slower_homotopy)
    points = read_points(folder / "dac" / OUTPUT, vddd)

    # both channels, then the worse
    figures = {}
    for channel in CHANNELS:
        found = channel_figures(channel, **points[channel])
        print(f"{channel}: full scale {found[f'full_scale_{channel}_ma']:.4f} and {found[f'full_scale_neg_{channel}_ma']:.4f} mA, "
              f"step {found[f'step_{channel}_ua']:.3f} uA, middle code {found[f'middle_{channel}_ua']:.3f} uA, "
              f"sum moving {found[f'sum_change_{channel}_ua']:.3f} uA, quad emitters at {found[f'emitter_level_{channel}_v']:.4f} V or more, "
              f"DNL {found[f'dnl_{channel}_lsb']:.4f} LSB")
        figures |= found
    name, value = worst_channel({channel: points[channel]["own"] for channel in CHANNELS})
    figures["emitter_level_v"] = min(figures[f"emitter_level_{channel}_v"] for channel in CHANNELS)
    print(f"largest |DNL| {value:.4f} LSB in channel {name}, lowest quad emitter {figures['emitter_level_v']:.4f} V")
    figures["dnl_lsb"] = value
    for name, value in figures.items():
        post.report(name, value)


def main(argv):
    if len(argv) != 2 or argv[1] != "trim_dac":
        sys.exit("usage: python3 -m upmixer.dac trim_dac")
    try:
        bench(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDDD"]))
    except (DacError, decks.DeckError, RuntimeError) as error:
        sys.exit(f"trim_dac: {error}")


if __name__ == "__main__":
    main(sys.argv)
