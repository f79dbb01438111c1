"""Benches run as several ngspice decks side by side"""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import post, steps

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.spice"

# IF drive grid in dBm, past input P1dB + 3 dB in each mode, and the input P1dB of each corner
# where the step search starts (the typical one elsewhere)
COMPRESSION_LEVELS = {
    0: (-30, -20, -14, -11, -10, -9, -8, -7, -6, -5, -4),
    1: (-30, -20, -12, -9, -8, -7, -6, -5, -4, -3, -2, -1),
}
COMPRESSION_GUESS = {"tt": {0: -10.8, 1: -7.2}, "slow": {0: -11.9, 1: -7.8}, "fast": {0: -9.8, 1: -6.6}}

# IF response: available power a tone, and each run's tones as (frequency, phase in degrees)
IF_TONE_DBM = -40
IF_BAND_TONES = ((0.1e9, 0), (0.2e9, 37), (0.3e9, 148), (0.4e9, 333), (0.5e9, 232), (0.6e9, 205), (0.7e9, 252),
                 (0.8e9, 13), (0.9e9, 208), (1.0e9, 117), (1.1e9, 100), (1.2e9, 157), (2.5e9, 288))

# The 1.25 GHz band edge and the 3.75 GHz tone run alone: the edge is off the band's 100 MHz
# grid, and the third harmonic of 1.25 GHz lands on 3.75 GHz.
IF_RUNS = {
    "band": (IF_BAND_TONES, post.BAND_WINDOW[1]),
    "1g25": (((post.BAND[1], 0),), post.SHORT_WINDOW[1]),
    "3g75": (((post.REJECT[1], 0),), post.SHORT_WINDOW[1]),
}


def opening(title, mode, params):
    return f"""* {title}, mode {mode}

.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
.include {FIXTURE}
.param mode_high={mode} {params}
"""


def drive_steps(levels, stop, stem, vectors):
    """Control section that steps the IF drive and writes one file a step."""
    steps = " ".join(str(level) for level in levels)
    return f""".control
set wr_singlescale
set wr_vecnames
foreach level {steps}
  alterparam pif=$level
  reset
  tran 0.25p {stop} 0 0.25p
  set name = {stem}_{{$level}}.txt
  wrdata $name {vectors}
  destroy all
end
.endc
"""


def compression_deck(mode, levels):
    nodes = " ".join(["v(rfout)", "v(ifa)", "v(ifb)", *post.probe_nodes()])
    outputs = [f"compression_mode{mode}_{level}.txt" for level in levels]
    return outputs, opening("compression", mode, "pif=-30") + f"""
* IF tone, EMF for pif available
.param aif={{sqrt(800*1e-3*pow(10, pif/10))}}
VIF ifa ifb SIN(0 {{aif}} 1.25G)

* a control-section save is lost at reset
.save {nodes}

{drive_steps(levels, f"{post.COMPRESSION_WINDOW[1]:.4g}", f"compression_mode{mode}", nodes)}
.end
"""


def if_response_deck(run, mode):
    tones, stop = IF_RUNS[run]
    nets = ["ifa", *(f"ifs{number}" for number in range(1, len(tones))), "ifb"]
    sources = "\n".join(f"VIF{number} {nets[number - 1]} {nets[number]} SIN(0 {{atone}} {freq / 1e9:g}G 0 0 {phase})"
                        for number, (freq, phase) in enumerate(tones, start=1))

    # write the waveforms to the bench folder, where post.if_response and the plots read them
    output = f"../if_{run}_mode{mode}.txt"
    return [output], opening(f"if_response, {run} run", mode, f"ptone={IF_TONE_DBM}") + f"""
* IF tones in series, fixed phases to keep the crest low
.param atone={{sqrt(800*1e-3*pow(10, ptone/10))}}
{sources}

.save v(rfout) v(ifa) v(ifb)

.control
set wr_singlescale
set wr_vecnames
tran 0.25p {stop * 1e9:g}n 0 0.25p
wrdata {output} v(rfout) v(ifa) v(ifb)
.endc

.end
"""


def powerup_deck(mode):
    vectors = " ".join(["v(vcc)", "i(vcc)", *post.probe_nodes(), *post.probe_currents()])
    outputs = [f"powerup_case{case}.txt" for case in range(len(post.POWERUP_CASES))]
    return outputs, opening("powerup", mode, "plo=-300 ramp=1 iref_amps=0 iref_on=1 iref_delay=0") + f"""
* silent IF source
VIF ifa ifb 0

* the bench reference ramps with the supply, comes 1 us late, or never
IREFBENCH 0 iref PWL(0 0 {{iref_delay+1n}} 0 {{iref_delay+100n}} {{100u*iref_on}})

* a control-section save is lost at reset
.save {vectors}

.control
set wr_singlescale
set wr_vecnames
foreach case 0 1 2
  if $case = 0
    alterparam iref_on=1
    alterparam iref_delay=0
  end
  if $case = 1
    alterparam iref_on=0
    alterparam iref_delay=0
  end
  if $case = 2
    alterparam iref_on=1
    alterparam iref_delay=1u
  end
  reset
  tran 1n 2.5u
  set name = powerup_case{{$case}}.txt
  wrdata $name {vectors}
  destroy all
end
.endc

.end
"""


def mode_runs(deck):
    """One run a mode, as (folder, deck text, outputs)."""
    return [as_run(f"mode{mode}", *deck(mode)) for mode in post.MODES]


def if_response_runs():
    """One run a mode and IF run, the long ones first."""
    return [as_run(f"if_{run}_mode{mode}", *if_response_deck(run, mode)) for run in IF_RUNS for mode in post.MODES]


def as_run(name, outputs, text):
    return name, text, outputs


def compression(folder):
    """Only the drive steps that the figures read, one process a step, then every figure."""

    def steps_round(wanted):
        runs = [as_run(f"mode{mode}_{level}", *compression_deck(mode, [level])) for mode, levels in wanted.items() for level in levels]
        run_all(folder, runs)
        found = {}
        for mode, levels in wanted.items():
            found[mode] = {}
            for level in levels:
                columns = post.read_with_ground(folder / f"mode{mode}_{level}" / f"compression_mode{mode}_{level}.txt")
                found[mode][level] = (post.source_dbm(columns, "v(ifa)", "v(ifb)", post.IF_FREQ, post.COMPRESSION_WINDOW),
                                      post.output_dbm(columns, post.RF_FREQ, post.COMPRESSION_WINDOW))
        return found

    searches = steps.search(COMPRESSION_LEVELS, steps.guess(COMPRESSION_GUESS), steps_round)
    for mode, found in searches.items():
        print(f"{post.MODES[mode]}: {len(found.steps)} of {len(COMPRESSION_LEVELS[mode])} drive steps run "
              f"({', '.join(map(str, sorted(found.steps)))} dBm), iP1dB + 3 dB reached at {found.reach} dBm")
    post.compression(folder)


def runs_then_post(runs, read):
    def bench(folder):
        run_all(folder, runs())
        read(folder)
    return bench


BENCHES = {
    "compression": compression,
    "if_response": runs_then_post(if_response_runs, post.if_response),
    "powerup": runs_then_post(lambda: mode_runs(powerup_deck), post.powerup),
}


def run_ngspice(run, label, text, outputs):
    """Run one deck in its own folder; a failed run or a missing output raises."""
    run.mkdir(parents=True, exist_ok=True)

    # close the control section with ngspice's own time total, which upmixer.cputime reads
    end = text.lower().rfind(".endc")
    if end < 0:
        raise RuntimeError(f"{label}: the deck has no control section")
    (run / "run.sp").write_text(f"{text[:end]}rusage totalcputime\n{text[end:]}")

    # run it, and take its CPU time from the kernel as well
    print(f"{label}: running in {run}", flush=True)
    start = time.monotonic()
    with open(run / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start

    # check the log and the outputs
    errors = [line for line in (run / "run.log").read_text().splitlines() if line.lstrip().lower().startswith("error") or "interrupted" in line]
    if process.returncode != 0 or errors:
        raise RuntimeError(f"{label}: ngspice exit code {process.returncode}, {len(errors)} errors, see {run / 'run.log'}")
    missing = [name for name in outputs if not (run / name).is_file()]
    if missing:
        raise RuntimeError(f"{label}: no {', '.join(missing)}, see {run / 'run.log'}")
    print(f"{label}: done, {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU", flush=True)


# ngspice's last word when every homotopy for the operating point has failed
NO_OPERATING_POINT = "The operating point could not be simulated successfully"


def run_all(folder, runs, workers=None, fallback=None):
    """Run each (name, deck text, outputs) in its own folder, one thread a run and at most
    `workers` at a time (the cores this bench may use by default); any failure stops the bench.
    With `fallback`, a run that found no operating point runs once more with the deck that
    fallback(text) gives, and its first log is kept as run_first.log."""
    if not runs:
        return
    workers = min(len(runs), workers or len(os.sched_getaffinity(0)))

    def attempt(name, text, outputs):
        run = folder / name
        try:
            run_ngspice(run, name, text, outputs)
        except RuntimeError as error:
            log = run / "run.log"
            if fallback is None or not log.is_file() or NO_OPERATING_POINT not in log.read_text(errors="replace"):
                raise
            log.rename(run / "run_first.log")
            for output in outputs:
                (run / output).unlink(missing_ok=True)
            print(f"{name}: no operating point ({error}); run again with the fallback homotopy", flush=True)
            run_ngspice(run, name, fallback(text), outputs)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(attempt, name, text, outputs) for name, text, outputs in runs]
    failures = [job.exception() for job in jobs if job.exception()]
    for failure in failures:
        print(failure)
    if failures:
        sys.exit(1)


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m upmixer.benches {{{'|'.join(BENCHES)}}}")
    BENCHES[argv[1]](Path(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    main(sys.argv)
