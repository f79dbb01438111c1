"""Benches run as several ngspice decks side by side"""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decks, post, steps

# IF drive grid in dBm, past input P1dB + 3 dB in each mode, and the input P1dB of each corner
# where the step search starts (the typical one elsewhere)
COMPRESSION_LEVELS = {
    0: (-30, -20, -14, -11, -10, -9, -8, -7, -6, -5, -4),
    1: (-30, -20, -12, -9, -8, -7, -6, -5, -4, -3, -2, -1),
}
COMPRESSION_GUESS = {"tt": {0: -10.8, 1: -7.2}, "slow": {0: -11.9, 1: -7.8}, "fast": {0: -9.8, 1: -6.6}}

# The 1.25 GHz band edge and the 3.75 GHz tone run alone, apart from the band's 13 tones: the
# edge is off the band's 100 MHz grid, and the third harmonic of 1.25 GHz lands on 3.75 GHz.
IF_TONES = {"1g25": post.BAND[1], "3g75": post.REJECT[1]}


def compression_run(mode, level):
    """One drive step as (folder, deck text, outputs)."""
    return f"mode{mode}_{level}", decks.copy("compression", mode_high=mode, pif=level), [f"compression_mode{mode}_{level}.txt"]


def if_response_runs():
    """One run a mode for the band and for each lone tone, the long ones first.

    The waveforms go to the bench folder, where post.if_response and the plots read them."""
    runs = [(f"if_band_mode{mode}", decks.copy("if_response_band", mode_high=mode), [f"../if_band_mode{mode}.txt"])
            for mode in post.MODES]
    for tone, freq in IF_TONES.items():
        runs += [(f"if_{tone}_mode{mode}", decks.copy("if_response_tone", mode_high=mode, ftone=freq), [f"../if_{tone}_mode{mode}.txt"])
                 for mode in post.MODES]
    return runs


def powerup_runs():
    """One run a mode, each stepping through the IREF cases."""
    outputs = [f"powerup_case{case}.txt" for case in range(len(post.POWERUP_CASES))]
    return [(f"mode{mode}", decks.copy("powerup", mode_high=mode), outputs) for mode in post.MODES]


def compression(folder):
    """Only the drive steps that the figures read, one process a step, then every figure."""

    def steps_round(wanted):
        run_all(folder, [compression_run(mode, level) for mode, levels in wanted.items() for level in levels])
        found = {}
        for mode, levels in wanted.items():
            found[mode] = {}
            for level in levels:
                name, _, outputs = compression_run(mode, level)
                columns = post.read_with_ground(folder / name / outputs[0])
                found[mode][level] = post.compression_step(columns)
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
    "powerup": runs_then_post(powerup_runs, post.powerup),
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
