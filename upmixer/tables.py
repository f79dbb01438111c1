"""npn13G2 device tables"""

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "devices"
DC_DECK = BENCHES / "npn_dc.sp"
AC_DECK = BENCHES / "npn_ac.sp"
TABLE_DIR = Path(__file__).resolve().parent / "tables"
PLOT = ROOT / "doc" / "plots" / "npn13g2_ft_fmax.png"
BUILD = ROOT / "build" / "tables"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = "ihp-sg13g2"
SPICEINIT = PDK_ROOT / PDK / "libs.tech" / "ngspice" / ".spiceinit"

NX_VALUES = (1, 2, 4, 8, 10)
TEMPERATURES = (-40, 27, 85)
EMITTER_AREA_UM2 = 0.07 * 0.90
VCE = 1.2
JC_MIN = 0.2
JC_MAX = 60.0
JC_POINTS = 30
WORKERS = 3
RUN_TIMEOUT = 300

# spot frequencies
GM_FREQ = 1.25e9
SPOT_FREQ = 20e9
SPOT_MARGIN = 5.0
FLATNESS = 0.10

COLUMNS = ("temp_c", "jc_ma_um2", "ic_ma", "vbe_v", "gm_ms", "ft_ghz", "fmax_ghz")
FORMATS = ("{:.0f}", "{:.4g}", "{:.5g}", "{:.5f}", "{:.5g}", "{:.4g}", "{:.4g}")
LOG_PROBLEMS = ("error", "fail", "singular", "timestep too small", "not converge", "abort")


class TableError(RuntimeError):
    pass


def table_path(nx, table_dir=TABLE_DIR):
    return Path(table_dir) / f"npn13g2_nx{nx}.csv"


# ngspice runs

def run_deck(template, folder, name, **values):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(SPICEINIT, folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(template.read_text().format(**values))

    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK=PDK, OMP_NUM_THREADS="1")
    log = folder / f"{name}.log"
    with log.open("w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise TableError(f"{deck}: ngspice took longer than {RUN_TIMEOUT} s") from None
    if result.returncode != 0:
        raise TableError(f"{deck}: ngspice exit code {result.returncode}, see {log}")

    # ngspice keeps going after a failed control command, so read the log too
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        lowered = line.lower()
        if any(word in lowered for word in LOG_PROBLEMS):
            raise TableError(f"{log}:{number}: {line.strip()}")


def read_blocks(path, names):
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    header = None
    blocks = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        # each appended write starts a new block with its own header
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if header is None:
                header = fields
                missing = [name for name in names if name not in header]
                if missing:
                    raise TableError(f"{path}:{number}: no column {', '.join(missing)}") from None
            elif fields != header:
                raise TableError(f"{path}:{number}: unexpected line {line.strip()!r}") from None
            blocks.append([])
            continue

        if header is None or len(values) != len(header):
            raise TableError(f"{path}:{number}: {len(values)} fields, header has {len(header or ())}")
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: NaN or infinite value")
        blocks[-1].append(values)

    if not blocks or not all(blocks):
        raise TableError(f"{path}: empty block")
    return [{name: np.array(block)[:, header.index(name)] for name in names} for block in blocks]


# Extraction

def log_interp(freq, values, at):
    return float(np.interp(math.log(at), np.log(freq), values))


def spot_figure(freq, product, label, where):
    # Step the spot down from 20 GHz when the figure is low, so it stays in the 20 dB/decade region.
    spot = SPOT_FREQ
    for _ in range(4):
        figure = log_interp(freq, product, spot)
        spot = min(SPOT_FREQ, figure / SPOT_MARGIN)
    figure = log_interp(freq, product, spot)

    # check the slope around the spot
    if spot / 2 < freq[0] or spot * 2 > freq[-1]:
        raise TableError(f"{where}: {label} spot {spot / 1e9:.3g} GHz is too close to the sweep ends")
    window = (freq > spot / 2.5) & (freq < spot * 2.5)
    if not np.all(np.isfinite(product[window]) & (product[window] > 0)):
        raise TableError(f"{where}: {label} is undefined near {spot / 1e9:.3g} GHz")
    for other in (spot / 2, spot * 2):
        if abs(log_interp(freq, product, other) / figure - 1) > FLATNESS:
            raise TableError(f"{where}: {label} is not flat around {spot / 1e9:.3g} GHz")
    return figure, spot


def extract_point(y, where):
    freq = y["frequency"]
    y11 = y["real(y11)"] + 1j * y["imag(y11)"]
    y12 = y["real(y12)"] + 1j * y["imag(y12)"]
    y21 = y["real(y21)"] + 1j * y["imag(y21)"]
    y22 = y["real(y22)"] + 1j * y["imag(y22)"]

    # fT from h21, fmax from Mason's U
    h21 = np.abs(y21 / y11)
    denominator = 4 * (y11.real * y22.real - y12.real * y21.real)
    with np.errstate(divide="ignore", invalid="ignore"):
        unilateral = np.where(denominator > 0, np.abs(y21 - y12) ** 2 / denominator, np.nan)
    ft, ft_spot = spot_figure(freq, freq * h21, "fT", where)
    fmax, fmax_spot = spot_figure(freq, freq * np.sqrt(unilateral), "fmax", where)

    gm = log_interp(freq, y21.real, GM_FREQ)
    return {"ft": ft, "fmax": fmax, "gm": gm, "ft_spot": ft_spot, "fmax_spot": fmax_spot}


# One Nx and temperature

def target_currents(nx):
    return np.geomspace(JC_MIN, JC_MAX, JC_POINTS) * 1e-3 * nx * EMITTER_AREA_UM2


def build_case(nx, temp_c):
    folder = BUILD / f"nx{nx}_t{temp_c}"
    if folder.exists():
        shutil.rmtree(folder)
    where = f"Nx={nx} {temp_c} C"

    # DC sweep and V_BE for each target current
    run_deck(DC_DECK, folder, "npn_dc", nx=nx, temp_c=temp_c)
    (sweep,) = read_blocks(folder / "npn_dc.txt", ("v-sweep", "ic", "ib"))
    vbe_sweep, ic_sweep = sweep["v-sweep"], sweep["ic"]
    if np.any(np.diff(ic_sweep) <= 0):
        raise TableError(f"{where}: collector current is not monotonic in the DC sweep")
    currents = target_currents(nx)
    if currents[0] < ic_sweep[0] or currents[-1] > ic_sweep[-1]:
        raise TableError(f"{where}: DC sweep does not span {currents[0]:.3g} to {currents[-1]:.3g} A")
    vbe_targets = np.interp(np.log(currents), np.log(ic_sweep), vbe_sweep)

    # Y parameters at each bias
    vbe_list = " ".join(f"{value:.6f}" for value in vbe_targets)
    run_deck(AC_DECK, folder, "npn_ac", nx=nx, temp_c=temp_c, vbe_list=vbe_list)
    bias = read_blocks(folder / "npn_op.txt", ("vbe", "ic", "ib", "dt"))
    sweeps = read_blocks(folder / "npn_y.txt", ("frequency", "real(y11)", "imag(y11)", "real(y12)",
                                                  "imag(y12)", "real(y21)", "imag(y21)", "real(y22)",
                                                  "imag(y22)"))
    if len(bias) != JC_POINTS or len(sweeps) != JC_POINTS:
        raise TableError(f"{where}: {len(bias)} bias points and {len(sweeps)} AC sweeps, "
                         f"expected {JC_POINTS}")

    rows = []
    details = []
    for point, (op, y, vbe_target) in enumerate(zip(bias, sweeps, vbe_targets)):
        vbe, ic, dt = float(op["vbe"][0]), float(op["ic"][0]), float(op["dt"][0])
        if abs(vbe - vbe_target) > 1e-6:
            raise TableError(f"{where}: point {point} ran at V_BE {vbe} V, asked for {vbe_target:.6f} V")
        result = extract_point(y, f"{where} point {point}")
        rows.append((temp_c, ic * 1e3 / (nx * EMITTER_AREA_UM2), ic * 1e3, vbe,
                     result["gm"] * 1e3, result["ft"] / 1e9, result["fmax"] / 1e9))
        details.append({"dt": dt, "beta": ic / float(op["ib"][0]), **result})
    return rows, details


def summarize(nx, temp_c, rows, details):
    table = np.array(rows)
    peak_ft = int(np.argmax(table[:, 5]))
    peak_fmax = int(np.argmax(table[:, 6]))
    lowered = sum(1 for detail in details if detail["ft_spot"] < SPOT_FREQ or detail["fmax_spot"] < SPOT_FREQ)
    return (f"Nx={nx:>2} {temp_c:>3} C: peak fT {table[peak_ft, 5]:.0f} GHz at {table[peak_ft, 1]:.3g} mA/um^2, "
            f"peak fmax {table[peak_fmax, 6]:.0f} GHz at {table[peak_fmax, 1]:.3g} mA/um^2, "
            f"self-heating up to {max(detail['dt'] for detail in details):.0f} K, "
            f"{lowered} points below the 20 GHz spot")


# CSV files

def write_table(nx, rows, table_dir=TABLE_DIR):
    area = nx * EMITTER_AREA_UM2
    lines = [
        f"# generated by upmixer/tables.py from benches/devices/{DC_DECK.name} and "
        f"benches/devices/{AC_DECK.name}; do not edit",
        f"# npn13G2 Nx={nx}, hbt_typ, A_E = {nx} x 0.07 um x 0.90 um = {area:.3f} um^2, "
        f"V_CE = {VCE} V, self-heating on (selft=1)",
        "# ic_ma and vbe_v are the DC bias with the device at its self-heated temperature",
        f"# gm_ms = Re(y21) at {GM_FREQ / 1e9:g} GHz, ft_ghz = f |h21| and fmax_ghz = f sqrt(U) "
        f"at {SPOT_FREQ / 1e9:g} GHz (at a fifth of the figure where that is lower)",
        "# the small-signal values are isothermal, because they lie far above the thermal corner (tens of MHz)",
        ",".join(COLUMNS),
    ]
    for row in sorted(rows):
        lines.append(",".join(form.format(value) for form, value in zip(FORMATS, row)))
    path = table_path(nx, table_dir)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_table(nx, table_dir=TABLE_DIR):
    path = table_path(nx, table_dir)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no table for Nx={nx}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise ValueError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}: data line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: data line {number}: non-numeric field") from None
    table = np.array(rows).reshape(-1, len(COLUMNS))
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")
    return {name: table[:, column] for column, name in enumerate(COLUMNS)}


# Lookup

def lookup(nx, temp_c, ic_amps, table_dir=TABLE_DIR):
    table = read_table(nx, table_dir)
    at_temp = table["temp_c"] == temp_c
    if not np.any(at_temp):
        temps = ", ".join(f"{value:g}" for value in sorted(set(table["temp_c"])))
        raise ValueError(f"Nx={nx}: no table at {temp_c} C (have {temps} C)")
    ic_ma = ic_amps * 1e3
    currents = table["ic_ma"][at_temp]
    names = ("jc_ma_um2", "vbe_v", "gm_ms", "ft_ghz", "fmax_ghz")

    # return a table row as written when the current matches it
    match = np.flatnonzero(np.isclose(currents, ic_ma, rtol=1e-9, atol=0))
    if match.size:
        return {name: float(table[name][at_temp][match[0]]) for name in names}

    if not currents[0] < ic_ma < currents[-1]:
        raise ValueError(f"Nx={nx} {temp_c} C: {ic_ma:.4g} mA is outside {currents[0]:.4g} to {currents[-1]:.4g} mA")
    position = math.log(ic_ma)
    return {name: float(np.interp(position, np.log(currents), table[name][at_temp])) for name in names}


# Plot

def plot(nx=10):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = read_table(nx)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    colors = {-40: "tab:blue", 27: "tab:green", 85: "tab:red"}
    for column, label, style in (("ft_ghz", "$f_T$", "-"), ("fmax_ghz", "$f_{max}$", "--")):
        for temp_c in TEMPERATURES:
            rows = table["temp_c"] == temp_c
            axes.plot(table["jc_ma_um2"][rows], table[column][rows], color=colors[temp_c], linestyle=style,
                      label=f"{label}, {temp_c} °C")
    axes.set_xscale("log")
    ticks = [0.2, 0.5, 1, 2, 5, 10, 20, 50]
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.set_xlabel("$J_C$ (mA/µm²)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"npn13G2 Nx={nx}, $V_{{CE}}$ = {VCE} V, self-heating on")
    axes.set_ylim(bottom=0)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=8, ncol=2, loc="upper left")
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    plt.close(figure)
    print(f"wrote {PLOT.relative_to(ROOT)}")


# Main

def generate(table_dir=TABLE_DIR):
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    if not SPICEINIT.is_file():
        raise TableError(f"{SPICEINIT}: no such file")

    cases = [(nx, temp_c) for nx in NX_VALUES for temp_c in TEMPERATURES]
    print(f"running {len(cases)} cases with {WORKERS} ngspice processes at most", flush=True)
    start = time.monotonic()
    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {case: pool.submit(build_case, *case) for case in cases}
        for case, future in futures.items():
            try:
                rows, details = future.result()
            except Exception:
                pool.shutdown(cancel_futures=True)
                raise
            results[case] = rows
            print(summarize(*case, rows, details), flush=True)

    for nx in NX_VALUES:
        rows = [row for temp_c in TEMPERATURES for row in results[(nx, temp_c)]]
        path = write_table(nx, rows, table_dir)
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}", flush=True)
    print(f"tables done in {time.monotonic() - start:.1f} s", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m upmixer.tables")
    parser.add_argument("--plot", action="store_true", help="only redraw the plot from the CSV files")
    parser.add_argument("--out", type=Path, help="write the CSV files here and draw no plot, to compare with the committed ones")
    options = parser.parse_args(argv)
    try:
        if options.out:
            generate(options.out.resolve())
            return 0
        if not options.plot:
            generate()
        plot()
    except (TableError, FileNotFoundError, ValueError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
