"""Block benches at the corner crossings"""

import csv
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUT = Path("build/crossings")
TABLE = OUT / "crossings.rst"

CROSSINGS = ("cold_high", "hot_low", "ss_bcs", "ff_wcs", "slow_hot", "slow_hot_high")
BENCHES = ("mode_pin", "powerup", "conversion", "compression", "if_response", "iq_conversion", "iq_compression", "trim", "trim_dac", "iq_powerup")
WORKERS = 3

# benches that already run their decks side by side, one ngspice each
SIDE_BY_SIDE = ("powerup", "compression", "if_response", "iq_conversion", "iq_compression", "trim", "iq_powerup")

# signoff sim prints "row NAME, STATUS: ..." for every row it judged
STATUS = re.compile(r"^row ([\w.+-]+), (met|missed|measured|not measured)\b", re.M)
JUDGED = ("met", "missed", "measured")


def spec_rows(path):
    data = tomllib.loads((ROOT / path).read_text())
    included = data.get("include", [])
    rows = []
    for name in [included] if isinstance(included, str) else included:
        rows += spec_rows(name)
    return rows + data.get("spec", [])


def bench_rows(rows, bench):
    """The bench's rows, less those judged on mismatch samples, which no crossing runs."""
    return [row for row in rows if row["figure"].rpartition(".")[0] == bench and "samples" not in row]


def limit(row):
    bars = [f"at least {row['min']:g}"] if "min" in row else []
    bars += [f"at most {row['max']:g}"] if "max" in row else []
    return ", ".join(bars) + " (stretch)" * row.get("stretch", False)


# read one run

def read_run(folder, names):
    """{row: (value or None, status or None)} for the named rows."""
    values = {}
    path = folder / "spec" / "values.csv"
    if path.exists():
        with open(path, newline="") as stream:
            for line in csv.DictReader(stream):
                try:
                    number = float(line["value"])
                except (KeyError, TypeError, ValueError):
                    continue
                if math.isfinite(number):
                    values[line["row"]] = number
    log = folder / "sim.log"
    statuses = dict(STATUS.findall(log.read_text())) if log.exists() else {}
    return {name: (values.get(name), statuses.get(name)) for name in names}


def cell(value, status):
    # A figure is shown only beside signoff's verdict on it. A row lacking either one is a gap.
    if value is None or status not in JUDGED:
        return "no figure"
    return f"{value:.5g} {status}"


def gaps(bench, crossing, found):
    return [f"{bench} at {crossing}: row {name} has no figure ({status or 'not judged'})"
            for name, (value, status) in found.items() if cell(value, status) == "no figure"]


# build the table

def list_table(title, rows_by_bench, results, crossings=CROSSINGS):
    header = ["Bench", "Row", "Figure", "Limit", *crossings]
    lines = [[bench, row["name"], row["figure"].rpartition(".")[2], limit(row),
              *(cell(*results.get((bench, crossing), {}).get(row["name"], (None, None))) for crossing in crossings)]
             for bench, rows in rows_by_bench.items() for row in rows]
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {entry}" for entry in line[1:]]
    return "\n".join(text) + "\n"


# run the benches

def run(bench, crossing, names):
    folder = OUT / f"{bench}_{crossing}"
    # The mismatch rows hold at the typical corner, so a crossing runs none of its samples.
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--samples", "0", "--out", str(folder)]
    print(f"start {bench} at {crossing}", flush=True)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output, code = done.stdout + done.stderr, done.returncode
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "sim.log").write_text(output)

    # judge the run
    # A missed row also makes signoff sim exit 1. Only another code, or a gap, fails the run.
    found = read_run(ROOT / folder, names)
    problems = gaps(bench, crossing, found)
    if code not in (0, 1) or problems:
        first = output.strip().splitlines()[0] if output.strip() else "no output"
        problems.insert(0, f"{bench} at {crossing}: run failed (exit {code}): {first}")
    verdicts = [status for _, status in found.values()]
    print(f"done {bench} at {crossing} in {time.monotonic() - start:.0f} s: "
          f"{verdicts.count('met')} met, {verdicts.count('missed')} missed, {len(problems)} problems", flush=True)
    return found, problems


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def netlists(jobs):
    kinds = set()
    for bench, crossing in jobs:
        path = ROOT / OUT / f"{bench}_{crossing}" / "spec" / "values.csv"
        if path.exists():
            with open(path, newline="") as stream:
                kinds |= {line["netlist"] for line in csv.DictReader(stream)}
    return " and ".join(sorted(kinds)) or "unknown"


def main(argv):
    start, version = time.monotonic(), commit()
    benches = argv[1:] or BENCHES
    unknown = [bench for bench in benches if bench not in BENCHES]
    if unknown:
        sys.exit(f"usage: python3 -m upmixer.crossings [{' '.join(BENCHES)}]; unknown {' '.join(unknown)}")
    rows = spec_rows(CONFIG)
    rows_by_bench = {bench: bench_rows(rows, bench) for bench in benches}
    jobs = [(bench, crossing) for bench in benches for crossing in CROSSINGS]
    print(f"{len(jobs)} runs, at most {WORKERS} ngspice at a time, into {OUT}", flush=True)

    # run the side-by-side benches alone, then the rest two at a time
    names = {bench: [row["name"] for row in rows] for bench, rows in rows_by_bench.items()}
    alone = [job for job in jobs if job[0] in SIDE_BY_SIDE]
    shared = [job for job in jobs if job[0] not in SIDE_BY_SIDE]
    futures = {}
    for group, workers in ((alone, 1), (shared, WORKERS)):
        with ThreadPoolExecutor(workers) as pool:
            futures |= {job: pool.submit(run, *job, names[job[0]]) for job in group}
    results = {job: futures[job].result()[0] for job in jobs}
    problems = [problem for job in jobs for problem in futures[job].result()[1]]
    problems += [f"{bench}: no row of {CONFIG} names this bench" for bench, rows in rows_by_bench.items() if not rows]

    # write and print the table
    title = f"Block benches at the crossings, commit {version}, {netlists(jobs)} netlists, no mismatch samples"
    text = list_table(title, rows_by_bench, results)
    (ROOT / TABLE).write_text(text)
    print()
    print(text)
    print(f"wrote {TABLE} after {time.monotonic() - start:.0f} s")
    for problem in problems:
        print(problem, file=sys.stderr)
    if problems:
        sys.exit(f"{len(problems)} problems in the crossings")


if __name__ == "__main__":
    main(sys.argv)
