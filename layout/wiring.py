# Wiring capacitance of the drawn core

import argparse
import os
import sys
from collections import defaultdict

SOURCE = os.path.join("build", "extracted", "upmixer_core.spice")

# largest wiring capacitance of each RF net, fF
TARGETS = {"gcp": 45, "gcn": 45, "qbp": 25, "qbn": 25, "outp": 20, "outn": 20, "bgp": 60, "bgn": 60}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def wiring(path):
    """The sum of the C elements on each net; a coupling capacitor counts on both of its nets."""
    totals = defaultdict(float)
    with open(path) as file:
        for line in file:
            fields = line.split()
            if len(fields) >= 4 and fields[0][0] in "cC":
                for net in fields[1:3]:
                    totals[net.lower()] += farads(fields[3])
    return totals


def main():
    parser = argparse.ArgumentParser(description="Sum the extracted wiring capacitance of each net.")
    parser.add_argument("netlist", nargs="?", default=SOURCE)
    parser.add_argument("--all", action="store_true", help="list every net, largest first")
    args = parser.parse_args()

    print(f"reading {args.netlist}")
    totals = wiring(args.netlist)
    over = [net for net, target in TARGETS.items() if totals[net] * 1e15 > target]
    print(f"{'net':8} {'wiring fF':>10} {'target fF':>10}")
    for net, target in TARGETS.items():
        print(f"{net:8} {totals[net] * 1e15:10.1f} {target:10.0f}{'  over' if net in over else ''}")
    if args.all:
        for net, value in sorted(totals.items(), key=lambda item: -item[1]):
            print(f"{net:24} {value * 1e15:10.1f}")
    print(f"{len(over)} net(s) over target" if over else "every RF net within its target")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
