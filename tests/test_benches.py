"""Single-mixer bench decks run on a stand-in circuit"""

import re

import numpy as np
import pytest

from upmixer import benches, measure, post

# IF source nodes, supply and reference loaded as the fixture would
STAND_IN = """RIFA ifa 0 50
RIFB ifb 0 50
RLOAD rfout 0 50
VCC vcc 0 1.5
RREF iref 0 1k
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text(f"* {name}\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def stand_in(text, probes=None):
    """A bench copy with the mixer and its fixture replaced by STAND_IN, and its probes by `probes`."""
    lines = text.splitlines()
    lines = [lines[0], STAND_IN] + [line for line in lines[1:] if not line.lower().startswith(".include")]
    text = "\n".join(lines) + "\n"
    if probes:
        text, count = re.subn(r"^set probes = \(.*? \)$", f"set probes = ( {probes} )", text, flags=re.M | re.S)
        assert count == 1
    return text


def run(folder, runs):
    for name, text, outputs in runs:
        benches.run_ngspice(folder / name, name, text, outputs)


# Run lists

def test_compression_step_copy(corner):
    name, text, outputs = benches.compression_run(1, -7)
    print(name, outputs)
    assert name == "mode1_-7"
    assert outputs == ["compression_mode1_-7.txt"]
    assert ".param mode_high=1 pif=-7\n" in text
    assert "$SIGNOFF" not in text


def test_if_response_runs_band_first(corner):
    runs = benches.if_response_runs()
    names = [name for name, _, _ in runs]
    print(names)
    assert names == ["if_band_mode0", "if_band_mode1", "if_1g25_mode0", "if_1g25_mode1", "if_3g75_mode0", "if_3g75_mode1"]
    for name, text, outputs in runs:
        assert outputs == [f"../{name}.txt"]
        assert f".param mode_high={name[-1]} " in text
    assert "ftone=1250000000" in runs[2][1] and "ftone=3750000000" in runs[4][1]


def test_powerup_runs_every_case(corner):
    runs = benches.powerup_runs()
    assert [name for name, _, _ in runs] == ["mode0", "mode1"]
    for _, _, outputs in runs:
        assert outputs == [f"powerup_case{case}.txt" for case in range(len(post.POWERUP_CASES))]


# Decks on the stand-in

def test_compression_step_writes_its_drive(corner, tmp_path):
    name, text, outputs = benches.compression_run(0, -11)
    run(tmp_path, [(name, stand_in(text, "v(rfout) v(ifa) v(ifb)"), outputs)])
    columns = measure.read_waveforms(tmp_path / name / outputs[0])
    drive = post.source_dbm(columns, "v(ifa)", "v(ifb)", post.IF_FREQ, post.COMPRESSION_WINDOW)
    print(f"{name}: {drive:.3f} dBm available, run to {columns['time'][-1] * 1e9:g} ns")
    assert drive == pytest.approx(-11, abs=0.01)
    assert columns["time"][-1] == pytest.approx(post.COMPRESSION_WINDOW[1])


def test_if_response_decks_write_to_the_bench_folder(corner, tmp_path):
    runs = [(name, stand_in(text), outputs) for name, text, outputs in benches.if_response_runs() if name.endswith("mode1")]
    run(tmp_path, runs)

    # band: every tone at the same level, and the band edge off the grid
    band = measure.read_waveforms(tmp_path / "if_band_mode1.txt")
    tones = post.grid_tones(band, post.BAND_WINDOW, 4e9, post.BAND_GRID)
    print(f"band: {len(tones)} tones, {min(tones.values()):.3f} to {max(tones.values()):.3f} dBm")
    assert len(tones) == 13 and post.BAND[0] in tones and post.REJECT[0] in tones and post.BAND[1] not in tones
    assert np.allclose(list(tones.values()), -40, atol=0.05)
    assert band["time"][-1] == pytest.approx(post.BAND_WINDOW[1])

    # lone tones
    for tone, freq in benches.IF_TONES.items():
        columns = measure.read_waveforms(tmp_path / f"if_{tone}_mode1.txt")
        level = post.source_dbm(columns, "v(ifa)", "v(ifb)", freq, post.SHORT_WINDOW)
        print(f"{tone}: {level:.3f} dBm at {freq / 1e9:g} GHz")
        assert level == pytest.approx(-40, abs=0.05)
        assert columns["time"][-1] == pytest.approx(post.SHORT_WINDOW[1])


def test_powerup_deck_steps_the_reference(corner, tmp_path):
    name, text, outputs = benches.powerup_runs()[0]
    run(tmp_path, [(name, stand_in(text, "v(vcc) i(vcc) v(iref)"), outputs)])
    final = {}
    for case, output in zip(post.POWERUP_CASES, outputs):
        columns = measure.read_waveforms(tmp_path / name / output)
        time, iref = columns["time"], columns["v(iref)"]
        final[case] = iref[-1]
        rise = time[iref > 0.05]
        print(f"{case}: {iref[-1] * 1e3:.1f} uA at the end, " + (f"half way at {rise[0] * 1e9:.0f} ns" if len(rise) else "never on"))
        assert time[-1] == pytest.approx(2.5e-6)

    # present and late reach 100 uA, late after 1 us, absent never
    assert final["present"] == pytest.approx(0.1) and final["late"] == pytest.approx(0.1)
    assert final["absent"] == pytest.approx(0)
    late = measure.read_waveforms(tmp_path / name / outputs[2])
    assert late["v(iref)"][late["time"] < 1e-6].max() == pytest.approx(0)
