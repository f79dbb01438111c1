"""Probe table against the schematic"""

import os
import re
from pathlib import Path

import pytest

from upmixer import benches, post

CELLS = Path(__file__).resolve().parent.parent / "cells"
BLOCKS = {"gm_pair": "xgm", "quad": "xquad", "lo_buffer": "xbuffer", "bias": "xbias"}


def npn_instances(block):
    lines = (CELLS / f"{block}.spice").read_text().splitlines()
    return [line.split()[0].lower() for line in lines if re.match(r"^X\S+ .*\bnpn13G2\b", line)]


def probed():
    return {instance for instances, _, _ in post.DEVICES.values() for instance in instances}


@pytest.mark.parametrize("block", ["gm_pair", "lo_buffer", "bias"])
def test_every_named_npn_is_probed(block):
    # the two tail devices are renumbered by the extraction and are bounded by the pair
    missing = [name for name in npn_instances(block) if f"{BLOCKS[block]}_{name}" not in probed() and not name.startswith("xqt")]
    assert not missing


def test_every_quad_switch_has_its_nets():
    lines = (CELLS / "quad.spice").read_text().splitlines()
    switches = {tuple(line.split()[1:4]) for line in lines if re.match(r"^XQ\d", line)}
    assert len(switches) == 4
    assert sorted(name for name in post.DEVICES if name.startswith("quad.")) == ["quad.q1", "quad.q2", "quad.q3", "quad.q4"]


def test_decks_save_every_probe(monkeypatch):
    monkeypatch.setitem(os.environ, "SIGNOFF_HEADER", "header.spice")
    monkeypatch.setitem(os.environ, "SIGNOFF_NETLIST", "cells.spice")
    _, compression, _ = benches.compression_run(1, -7)
    _, powerup, _ = benches.powerup_runs()[0]
    saved = {name: probes(text) for name, text in (("compression", compression), ("powerup", powerup))}
    print({name: len(columns) for name, columns in saved.items()})
    assert set(post.probe_nodes()) | {"v(rfout)", "v(ifa)", "v(ifb)"} == saved["compression"]
    assert set(post.probe_nodes()) | set(post.probe_currents()) | {"v(vcc)", "i(vcc)"} == saved["powerup"]
    assert ".param mode_high=1 pif=-7" in compression


def probes(text):
    """The vectors of a deck's probe list, which it saves and writes."""
    found = re.search(r"^set probes = \((.*?) \)$", text, re.M | re.S)
    assert found, "no probe list"
    words = found.group(1).replace("\n+", " ").split()
    assert len(words) == len(set(words))
    assert "save $probes" in text and re.search(r"^\s*wrdata \S+ \$probes$", text, re.M)
    return set(words)
