"""ngspice time per bench of a sign-off run"""

import re
import sys
from pathlib import Path

# the total that ngspice prints at exit in batch mode and on 'rusage totalcputime'; a build
# that times with the wall clock (as this machine's ngspice 45 does) says elapsed for CPU
TOTAL = re.compile(r"^\s*Total (CPU|elapsed) time \(seconds\) = (\S+)\s*$", re.M)


# the kernel's CPU time of each ngspice process, as the command benches print it on its end
KERNEL = re.compile(r"^.+: done, \d+ s wall, (\d+) s CPU$")


class CpuTimeError(ValueError):
    pass


def log_seconds(text, name="log"):
    """The last total in an ngspice log, in seconds, and whether it counts CPU or elapsed time."""
    found = TOTAL.findall(text)
    if not found:
        raise CpuTimeError(f"{name}: no 'Total CPU time' or 'Total elapsed time' line")
    kind, value = found[-1]
    try:
        seconds = float(value)
    except ValueError:
        raise CpuTimeError(f"{name}: the time total {value!r} is not a number") from None
    if not seconds >= 0:
        raise CpuTimeError(f"{name}: the time total {value!r} is not a time")
    return seconds, kind


def ngspice_logs(folder):
    """Every run.log with the deck that ngspice ran beside it."""
    return sorted(path for path in Path(folder).rglob("run.log") if (path.parent / "run.sp").is_file())


def bench_of(folder, log):
    """The bench of a log: the folder below the last 'spec', with the fault copy that ran it."""
    parts = log.relative_to(folder).parts[:-1]
    if "spec" not in parts:
        return "/".join(parts)
    spec = len(parts) - 1 - parts[::-1].index("spec")
    bench = parts[spec + 1] if spec + 1 < len(parts) else "spec"
    if "faults" in parts[:spec]:
        return f"{bench} (faults/{parts[parts.index('faults') + 1]})"
    return bench


def tally(folder):
    """{bench: [processes, seconds]}, the kinds of total found, and the logs that have none."""
    benches, kinds, missing = {}, set(), []
    for log in ngspice_logs(folder):
        try:
            seconds, kind = log_seconds(log.read_text(errors="replace"), str(log))
        except CpuTimeError as error:
            missing.append(str(error))
            continue
        row = benches.setdefault(bench_of(folder, log), [0, 0.0])
        row[0] += 1
        row[1] += seconds
        kinds.add(kind)
    return benches, kinds, missing


def kernel_seconds(text, name="log"):
    """The kernel CPU seconds of every process a command log reports as done."""
    seconds = []
    for line in text.splitlines():
        if ": done," not in line:
            continue
        match = KERNEL.match(line.strip())
        if not match:
            raise CpuTimeError(f"{name}: unreadable end of a process: {line.strip()!r}")
        seconds.append(float(match.group(1)))
    return seconds


def kernel_tally(folder):
    """{bench: [processes, kernel CPU seconds]} from the command benches' logs."""
    benches = {}
    for log in sorted(Path(folder).rglob("command.log")):
        seconds = kernel_seconds(log.read_text(errors="replace"), str(log))
        if seconds:
            row = benches.setdefault(bench_of(folder, log), [0, 0.0])
            row[0] += len(seconds)
            row[1] += sum(seconds)
    return benches


def table(benches, kinds, kernel=None):
    unit = " and ".join(sorted(kinds)) if kinds else "CPU"
    kernel = kernel or {}
    width = max([len("total"), *map(len, benches)])
    lines = [f"{'bench':{width}}  processes  {unit} minutes  kernel CPU minutes"]
    for bench in sorted(benches):
        processes, seconds = benches[bench]
        cpu = f"{kernel[bench][1] / 60:18.1f}" if bench in kernel else f"{'-':>18}"
        lines.append(f"{bench:{width}}  {processes:9d}  {seconds / 60:{len(unit) + 8}.1f}  {cpu}")
    total_cpu = sum(row[1] for row in kernel.values()) / 60
    lines.append(f"{'total':{width}}  {sum(row[0] for row in benches.values()):9d}  "
                 f"{sum(row[1] for row in benches.values()) / 60:{len(unit) + 8}.1f}  {total_cpu:18.1f}")
    if "elapsed" in kinds:
        lines.append("This ngspice times its runs by the wall clock. Each run has one thread, so its CPU time is at most that.")
    lines.append("Kernel CPU comes from the command benches' own logs; '-' marks a deck bench, which prints none.")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m upmixer.cputime build/signoff/upmixer")
    folder = Path(argv[1])
    if not folder.is_dir():
        sys.exit(f"cputime: no folder {folder}")

    # read every ngspice log of the run
    logs = ngspice_logs(folder)
    print(f"reading {len(logs)} ngspice logs under {folder}", flush=True)
    if not logs:
        sys.exit(f"cputime: no ngspice run.log beside a run.sp under {folder}")
    benches, kinds, missing = tally(folder)
    try:
        kernel = kernel_tally(folder)
    except CpuTimeError as error:
        sys.exit(f"cputime: {error}")

    # table, then the logs without a total
    print(table(benches, kinds, kernel))
    if missing:
        print(f"cputime: {len(missing)} of {len(logs)} ngspice logs have no time total, so the table above is short by their runs:")
        for line in missing:
            print(f"  {line}")
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv)
