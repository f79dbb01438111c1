"""Benches run as one ngspice deck a mode, side by side"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import post

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.spice"

# IF drive steps in dBm, past input P1dB + 3 dB in each mode
COMPRESSION_LEVELS = {
    0: (-30, -20, -14, -11, -10, -9, -8, -7, -6, -5, -4),
    1: (-30, -20, -12, -9, -8, -7, -6, -5, -4, -3, -2, -1),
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


def compression_deck(mode):
    nodes = " ".join(["v(rfout)", "v(ifa)", "v(ifb)", *post.probe_nodes()])
    outputs = [f"compression_mode{mode}_{level}.txt" for level in COMPRESSION_LEVELS[mode]]
    return outputs, opening("compression", mode, "pif=-30") + f"""
* IF tone, EMF for pif available
.param aif={{sqrt(800*1e-3*pow(10, pif/10))}}
VIF ifa ifb SIN(0 {{aif}} 1.25G)

* a control-section save is lost at reset
.save {nodes}

{drive_steps(COMPRESSION_LEVELS[mode], "2.4n", f"compression_mode{mode}", nodes)}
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


DECKS = {"compression": compression_deck, "powerup": powerup_deck}
POSTS = {"compression": post.compression, "powerup": post.powerup}


def run_ngspice(run, label, text, outputs):
    """Run one deck in its own folder; a failed run or a missing output raises."""
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text(text)
    print(f"{label}: running in {run}", flush=True)
    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    errors = [line for line in (run / "run.log").read_text().splitlines() if line.lstrip().lower().startswith("error") or "interrupted" in line]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"{label}: ngspice exit code {result.returncode}, {len(errors)} errors, see {run / 'run.log'}")
    missing = [name for name in outputs if not (run / name).is_file()]
    if missing:
        raise RuntimeError(f"{label}: no {', '.join(missing)}, see {run / 'run.log'}")
    print(f"{label}: done", flush=True)


def simulate(folder, bench, mode):
    outputs, text = DECKS[bench](mode)
    run_ngspice(folder / f"mode{mode}", f"{bench} mode {mode}", text, outputs)


def main(argv):
    if len(argv) != 2 or argv[1] not in DECKS:
        sys.exit(f"usage: python3 -m upmixer.benches {{{'|'.join(DECKS)}}}")
    bench, folder = argv[1], Path(os.environ["SIGNOFF_DIR"])

    # run both modes side by side, one thread each
    with ThreadPoolExecutor(max_workers=len(post.MODES)) as pool:
        runs = [pool.submit(simulate, folder, bench, mode) for mode in post.MODES]
    failures = [run.exception() for run in runs if run.exception()]
    for failure in failures:
        print(failure)
    if failures:
        sys.exit(1)

    # figures from both modes
    POSTS[bench](folder)


if __name__ == "__main__":
    main(sys.argv)
