"""Datasheet plots from a sign-off run"""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import measure, post

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"
LABELS = {"lp": "low power", "hl": "high linearity"}


def if_gains(folder):
    """Gain against IF frequency in each mode, from the multitone and band-edge runs."""
    return post.band_gains(folder)


def compression_curves(folder):
    """Output power against available IF power in each mode."""
    curves = {}
    for number, mode in post.MODES.items():
        points = []
        for path in folder.glob(f"*/compression_mode{number}_*.txt"):
            points.append(post.compression_step(measure.read_waveforms(path)))
        if len(points) < 5:
            raise measure.MeasureError(f"{folder}: too few compression steps for {mode}")
        curves[mode] = tuple(map(np.array, zip(*sorted(points))))
    return curves


def draw(curves, xlabel, ylabel, title, name, source, lines=None, log=False):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for mode, (x, y) in curves.items():
        if lines:
            trace, = axes.plot(*lines[mode], linewidth=1, label=f"{LABELS[mode]}, model")
            axes.plot(x, y, "o", color=trace.get_color(), markersize=3, label=f"{LABELS[mode]}, transistors")
        else:
            axes.plot(x, y, marker="o", markersize=3, label=LABELS[mode])
    if log:
        axes.set_xscale("log")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(f"{title}\n{source}", fontsize=8)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path = PLOTS / name
    figure.savefig(path, metadata={"Software": "upmixer/plots.py", "Source": source})
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m upmixer.plots")
    parser.add_argument("run", type=Path, help="spec folder of a sign-off run, as build/signoff/upmixer/spec")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", default="extracted core", help="what the run simulated, for the plots' metadata")
    parser.add_argument("--records", type=Path, help="folder of make model-records, whose IF sweeps are drawn as lines")
    options = parser.parse_args(argv)

    # conversion gain against IF, with the model's long sweep where given
    gains = {mode: (freqs / 1e9, values) for mode, (freqs, values) in if_gains(options.run / "if_response" / options.corner).items()}
    lines, source = None, f"{options.netlist}, if_response bench at {options.corner}"
    if options.records:
        from . import records
        lines = {}
        for mode in gains:
            freqs, values = records.sweep(options.records / options.corner, mode)
            lines[mode] = (freqs / 1e9, values)
        source += ", model from make model-records"
    draw(gains, "IF frequency (GHz)", "SSB conversion gain (dB)", "Conversion gain to the upper sideband",
         "if_response.png", source, lines=lines, log=bool(lines))

    # output power against drive
    draw(compression_curves(options.run / "compression" / options.corner), "available IF power (dBm)", "output power at 91.25 GHz (dBm)",
         "Compression", "compression.png", f"{options.netlist}, compression bench at {options.corner}")


if __name__ == "__main__":
    main(sys.argv[1:])
