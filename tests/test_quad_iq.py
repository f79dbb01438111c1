"""I/Q quad against the single quad"""

import re
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"


def instances(block, device):
    lines = (CELLS / f"{block}.spice").read_text().splitlines()
    return [line.split() for line in lines if re.match(rf"^X\S+ .*\b{device}\b", line)]


def test_every_switch_device_has_a_base_net_of_its_own():
    devices = instances("quad_iq", "npn13G2")
    bases = [words[2] for words in devices]
    print(f"{len(devices)} switch devices, {len(set(bases))} base nets")
    assert len(devices) == 16
    assert len(set(bases)) == len(bases)


def test_each_base_net_takes_one_resistor_from_its_lo_input():
    resistors = instances("quad_iq", "rsil")
    feeds = {}
    for words in resistors:
        lo, base = words[1], words[2]
        assert lo in ("lop", "lon"), f"{words[0]} is fed from {lo}"
        assert base not in feeds, f"{base} takes two resistors"
        feeds[base] = lo
    assert sorted(feeds) == sorted(words[2] for words in instances("quad_iq", "npn13G2"))


def test_switches_join_the_nets_of_the_single_quad():
    single = {tuple(words[1:4]) for words in instances("quad", "npn13G2")}
    feeds = {words[2]: words[1] for words in instances("quad_iq", "rsil")}
    joined = {(words[1], feeds[words[2]], words[3]) for words in instances("quad_iq", "npn13G2")}
    print("switches:", sorted(joined))
    assert joined == single
