"""Model records: long IF sweep, two-tone OIP3 and compression in each mode"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, post
from .benches import run_ngspice
from .modelbench import compression_curve, if_sources, newman_phase

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/upmixer.toml"
CORNERS = ("tt", "slow", "fast")
OSDI = ROOT / "build" / "model" / "upmixer.osdi"
SOURCES = ROOT / "benches" / "sources.spice"
DOC = ROOT / "doc" / "model_records.rst"
PLOTS = ROOT / "doc" / "plots"
LABELS = {"lp": "low power", "hl": "high linearity"}

# long IF sweep: 10 MHz grid to 5 GHz, -60 dBm a tone, window of 100 ns
SWEEP_STEP = 10e6
SWEEP_TONES = 500
SWEEP_DBM = -60
SWEEP_WINDOW = (2e-9, 102e-9)

# two-tone: 1.225 and 1.275 GHz, third-order products at 1.175 and 1.325 GHz
TWO_TONES = (1.225e9, 1.275e9)
TWO_TONE_DBM = (-30, -25, -20)
TWO_TONE_WINDOW = (2e-9, 42e-9)

# compression at 1.25 GHz IF
COMPRESSION_DBM = tuple(range(-30, 3))


def deck(title, mode, header, card, tones, stop, output):
    return f"""* {title}, mode {mode}

.include {header}
.include {SOURCES}
.param mode_high={mode} plo=3

NDUT ifp ifn lop lon rfout iref mode vcc 0 mixer
{card}
{if_sources(tones)}
.save v(rfout) v(ifa) v(ifb)

.control
set wr_singlescale
set wr_vecnames
tran 0.25p {stop:.4g} 0 0.25p
wrdata {output} v(rfout) v(ifa) v(ifb)
.endc

.end
"""


# Fits

def fit(corner, folder):
    """The model bench at one corner, through signoff, for its card and transistor points."""
    out = folder / "fit"
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(out)]
    print(f"{corner}: {' '.join(command)}", flush=True)
    with open(folder / "fit.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"{corner}: signoff sim exit code {result.returncode}, see {folder / 'fit.log'}")
    run = out / "spec" / "model" / corner
    card, log = run / "model_card.spice", run / "command.log"
    for path in (card, log):
        if not path.is_file():
            raise RuntimeError(f"{corner}: no {path}")

    # the bench prints its figures as "name = value"
    figures = {}
    for line in log.read_text().splitlines():
        fields = line.split(" = ")
        if len(fields) == 2 and fields[0].isidentifier():
            try:
                figures[fields[0]] = float(fields[1])
            except ValueError:
                raise RuntimeError(f"{corner}: unreadable figure line {line!r} in {log}") from None
    if "cg_error_db" not in figures:
        raise RuntimeError(f"{corner}: no cg_error_db in {log}")
    print(f"{corner}: fit done", flush=True)
    return card.read_text(), run / "header.spice", figures


# Model runs

def runs_for(corner, folder, header, card):
    runs = []
    for mode, name in post.MODES.items():
        tones = [(SWEEP_STEP * (step + 1), SWEEP_DBM, newman_phase(step, SWEEP_TONES)) for step in range(SWEEP_TONES)]
        runs.append((folder / f"sweep_{name}", f"{corner} sweep {name}", deck("model IF sweep", mode, header, card, tones, SWEEP_WINDOW[1], "sweep.txt"), ["sweep.txt"]))
        for level in TWO_TONE_DBM:
            tones = [(TWO_TONES[0], level, 0), (TWO_TONES[1], level, 90)]
            runs.append((folder / f"two_tone_{name}_{level}", f"{corner} two-tone {name} {level}", deck("model two-tone", mode, header, card, tones, TWO_TONE_WINDOW[1], "two_tone.txt"), ["two_tone.txt"]))
        for level in COMPRESSION_DBM:
            tones = [(post.IF_FREQ, level, 0)]
            runs.append((folder / f"compression_{name}_{level}", f"{corner} compression {name} {level}", deck("model compression", mode, header, card, tones, post.SHORT_WINDOW[1], "compression.txt"), ["compression.txt"]))
    return runs


def sweep(folder, name):
    columns = measure.read_waveforms(folder / f"sweep_{name}" / "sweep.txt")
    freqs = SWEEP_STEP * np.arange(1, SWEEP_TONES + 1)
    gains = np.array([post.gain_db(columns, freq, SWEEP_WINDOW) for freq in freqs])
    return freqs, gains


def two_tone(folder, name):
    """OIP3 estimates at each level, from the upper and lower third-order products."""
    estimates = []
    low, high = TWO_TONES
    for level in TWO_TONE_DBM:
        columns = measure.read_waveforms(folder / f"two_tone_{name}_{level}" / "two_tone.txt")
        drive = post.source_dbm(columns, "v(ifa)", "v(ifb)", low, TWO_TONE_WINDOW)
        wanted = [post.output_dbm(columns, post.LO_FREQ + freq, TWO_TONE_WINDOW) for freq in TWO_TONES]
        products = [post.output_dbm(columns, post.LO_FREQ + freq, TWO_TONE_WINDOW) for freq in (2 * low - high, 2 * high - low)]
        estimates.append((drive, min(wanted), max(products), measure.oip3_dbm(wanted, products)))
    return estimates


def compression(folder, name):
    return compression_curve([folder / f"compression_{name}_{level}" / "compression.txt" for level in COMPRESSION_DBM])


def corner_records(corner, build):
    folder = build / corner
    folder.mkdir(parents=True, exist_ok=True)
    card, header, figures = fit(corner, folder)
    card_line = "".join(line for line in card.splitlines(keepends=True) if line.startswith(".model"))
    return corner, folder, header, card_line, figures


# Report

def write_plots(results, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # IF response: model sweeps with the transistor points of the same fit runs
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, result in results.items():
        for name in post.MODES.values():
            freqs, gains = result["sweep"][name]
            line, = axes.plot(freqs / 1e9, gains, linewidth=1, label=f"model, {LABELS[name]}, {corner}")
            points = [(freq, result["figures"][f"cg_transistors_{name}_{tag}_db"]) for freq, tag in ((0.5, "0g5"), (1.25, "1g25"), (2.5, "2g5"))]
            axes.plot(*zip(*points), "o", color=line.get_color(), markersize=4)
    axes.set_xscale("log")
    axes.set_ylim(-25, 12)
    axes.set_xlabel("IF frequency (GHz)")
    axes.set_ylabel("SSB conversion gain (dB)")
    axes.set_title(f"Model IF sweep, extracted transistors as points (make model-records, {commit})", fontsize=8)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    path = PLOTS / "model_if_sweep.png"
    figure.savefig(path, metadata={"Software": "upmixer/records.py", "Source": f"make model-records on {commit}"})
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")

    # compression and two-tone products at tt
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    result = results["tt"]
    for name in post.MODES.values():
        drives, outputs, _ = result["compression"][name]
        line, = axes.plot(drives, outputs, linewidth=1, label=f"output, {LABELS[name]}")
        estimates = result["two_tone"][name]
        axes.plot([row[0] for row in estimates], [row[2] for row in estimates], "s--", color=line.get_color(), markersize=3,
                  linewidth=0.8, label=f"third-order product, {LABELS[name]}")
    axes.set_xlabel("available IF power, per tone for the products (dBm)")
    axes.set_ylabel("output power (dBm)")
    axes.set_title(f"Model compression and two-tone products at tt (make model-records, {commit})", fontsize=8)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=7)
    figure.tight_layout()
    path = PLOTS / "model_linearity.png"
    figure.savefig(path, metadata={"Software": "upmixer/records.py", "Source": f"make model-records on {commit}"})
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def write_report(results, commit, failures):
    corners = list(results)
    text = [
        ".. Generated by upmixer/records.py (make model-records). Do not edit.",
        "",
        "Model records",
        "=============",
        "",
        f"These records come from ``make model-records`` on commit {commit}. At each corner",
        "the model bench fits the Verilog-A model from the extracted transistors, and",
        "the compiled model then runs the sweeps below. Every figure on this page is from",
        "the model, except the transistor gains, which are from the extracted layout.",
        "",
        "Fitted parameters",
        "-----------------",
        "",
    ]
    names = [name for name in results[corners[0]]["figures"] if name.startswith("fit_")]
    text.append(table(["Parameter", *corners], [[name[4:], *(f"{results[corner]['figures'][name]:.5g}" for corner in corners)] for name in names]))
    text += ["", "Agreement with the transistors", "------------------------------", "",
             "Conversion gain at -30 dBm IF, at frequencies that the fit leaves out.", ""]
    rows = []
    for name in post.MODES.values():
        for tag, label in (("0g5", "0.5"), ("1g25", "1.25"), ("2g5", "2.5")):
            cells = [f"{results[corner]['figures'][f'cg_transistors_{name}_{tag}_db']:.2f} / {results[corner]['figures'][f'cg_model_{name}_{tag}_db']:.2f}" for corner in corners]
            rows.append([f"{LABELS[name]}, {label} GHz, transistors / model (dB)", *cells])
    rows.append(["largest difference (dB)", *(f"{results[corner]['figures']['cg_error_db']:.3f}" for corner in corners)])
    text.append(table(["Figure", *corners], rows))

    text += ["", "IF sweep", "--------", "",
             f"{SWEEP_TONES} tones from {SWEEP_STEP / 1e6:g} MHz to {SWEEP_TONES * SWEEP_STEP / 1e9:g} GHz in steps of {SWEEP_STEP / 1e6:g} MHz,",
             f"{SWEEP_DBM} dBm available each, read over {1e9 * (SWEEP_WINDOW[1] - SWEEP_WINDOW[0]):g} ns.", ""]
    rows = []
    for name in post.MODES.values():
        for label, reader in (("gain at 10 MHz (dB)", lambda f, g: g[0]),
                              ("gain at 1.25 GHz (dB)", lambda f, g: g[np.isclose(f, 1.25e9)][0]),
                              ("spread 0.1 to 1.25 GHz (dB)", lambda f, g: measure.flatness_db(f, g, 0.1e9, 1.25e9)),
                              ("largest rise 0.1 to 1.25 GHz (dB)", lambda f, g: measure.largest_rise_db(f, g, 0.1e9, 1.25e9)),
                              ("rejection at 2.5 GHz (dB)", lambda f, g: measure.rejection_db(f, g, 1.25e9, 2.5e9)),
                              ("rejection at 3.75 GHz (dB)", lambda f, g: measure.rejection_db(f, g, 1.25e9, 3.75e9)),
                              ("rejection at 5 GHz (dB)", lambda f, g: measure.rejection_db(f, g, 1.25e9, 5e9))):
            rows.append([f"{LABELS[name]}, {label}", *(f"{reader(*results[corner]['sweep'][name]):.2f}" for corner in corners)])
    text.append(table(["Figure", *corners], rows))

    text += ["", "Two-tone OIP3", "-------------", "",
             f"Tones at {TWO_TONES[0] / 1e9:g} and {TWO_TONES[1] / 1e9:g} GHz of equal available power, third-order products at",
             f"{(2 * TWO_TONES[0] - TWO_TONES[1]) / 1e9:g} and {(2 * TWO_TONES[1] - TWO_TONES[0]) / 1e9:g} GHz, read over {1e9 * (TWO_TONE_WINDOW[1] - TWO_TONE_WINDOW[0]):g} ns. The estimate is the weaker wanted",
             "output plus half its distance to the stronger product. Note that the tanh",
             "fixes the third-order term from the fitted compression point, so this is an",
             "estimate of the transistors' OIP3, not a measurement of it.", ""]
    rows = []
    for name in post.MODES.values():
        for index, level in enumerate(TWO_TONE_DBM):
            rows.append([f"{LABELS[name]}, {level} dBm a tone, OIP3 (dBm)", *(f"{results[corner]['two_tone'][name][index][3]:.2f}" for corner in corners)])
    text.append(table(["Figure", *corners], rows))

    text += ["", "Compression", "-----------", "",
             f"One tone at 1.25 GHz from {COMPRESSION_DBM[0]} to {COMPRESSION_DBM[-1]} dBm in 1 dB steps.", ""]
    rows = []
    for name in post.MODES.values():
        rows.append([f"{LABELS[name]}, input P1dB (dBm)", *(f"{results[corner]['compression'][name][2][0]:.2f}" for corner in corners)])
        rows.append([f"{LABELS[name]}, output P1dB (dBm)", *(f"{results[corner]['compression'][name][2][1]:.2f}" for corner in corners)])
    text.append(table(["Figure", *corners], rows))

    text += ["", "Runs that failed", "----------------", ""]
    text.append("\n".join(f"- {failure}" for failure in failures) + "\n" if failures else "None.\n")
    DOC.write_text("\n".join(text))
    print(f"wrote {DOC.relative_to(ROOT)}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m upmixer.records")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "model" / "records")
    options = parser.parse_args(argv)
    if not OSDI.is_file():
        sys.exit(f"no compiled model at {OSDI}: run make model")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip() or "unknown"

    # fit at every corner, side by side
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        fits = list(pool.map(lambda corner: corner_records(corner, options.build), CORNERS))

    # model runs, one folder each
    runs = []
    for corner, folder, header, card, _ in fits:
        runs += runs_for(corner, folder, header, card)
    env_note = f"SPICE_USERINIT_DIR={options.build}"
    (options.build / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    os.environ["SPICE_USERINIT_DIR"] = str(options.build)
    print(f"{len(runs)} model runs with {env_note}", flush=True)
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        jobs = [pool.submit(run_ngspice, *run) for run in runs]
    failures = [str(job.exception()) for job in jobs if job.exception()]
    for failure in failures:
        print(failure)

    # read every record
    results = {}
    for corner, folder, _, _, figures in fits:
        results[corner] = {
            "figures": figures,
            "sweep": {name: sweep(folder, name) for name in post.MODES.values()},
            "two_tone": {name: two_tone(folder, name) for name in post.MODES.values()},
            "compression": {name: compression(folder, name) for name in post.MODES.values()},
        }
        for name in post.MODES.values():
            print(f"{corner} {name}: OIP3 " + ", ".join(f"{row[3]:.2f}" for row in results[corner]["two_tone"][name]) + " dBm")
    write_report(results, commit, failures)
    write_plots(results, commit)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
