"""I/Q power-up bench tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from upmixer import iq_powerup, post
from upmixer.iq import slower_homotopy
from upmixer.iq_powerup import (
    case_text,
    largest_terminal_voltage,
    run_plan,
    stress_pct,
    terminal_voltages,
    window_peak,
)
from upmixer.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

# top-level pins of upmixer_iq, which the fixture names as they are
TOP_PINS = {"vcc", "iref", "mode"}


# Stress share

def test_stress_reads_the_largest_current_above_the_limit():
    vce = [1.0, 1.5, 1.7, 1.8, 1.2, 1.65]
    current = [9.0, 0.0, 0.5, 0.2, 0.0, 0.1]
    assert stress_pct(vce, current, 2.0) == pytest.approx(25.0)


@pytest.mark.parametrize("vce, current", [([1.0, 2.0, 1.0], [0.0, 0.0, 1.0]), ([1.0, 2.0, 1.0], [1.0, 0.0, 0.0])])
def test_stress_reads_the_current_where_vce_crosses_the_limit(vce, current):
    assert stress_pct(vce, current, 0.5) == pytest.approx(80.0)


def test_stress_is_zero_below_the_limit_or_against_a_reverse_current():
    assert stress_pct([1.0, 1.5, 1.59], [1.0, 2.0, 3.0], 1.0) == 0.0
    assert stress_pct([1.7, 1.8], [-1e-9, -2e-9], 1.0) == 0.0


@pytest.mark.parametrize("vce, current, operating", [
    ([1.7, 1.8], [0.1], 1.0),
    ([1.7, float("nan")], [0.1, 0.2], 1.0),
    ([1.7, 1.8], [0.1, 0.2], 0.0),
    ([1.7, 1.8], [0.1, 0.2], -1.0),
    ([], [], 1.0),
])
def test_stress_refuses_bad_inputs(vce, current, operating):
    with pytest.raises(MeasureError):
        stress_pct(vce, current, operating)


# Supply current

def test_window_peak_takes_the_magnitude_inside_the_window():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [50.0, -3.0, 2.0, -1.0, 40.0]
    assert window_peak(time, values, 1.0, 3.0) == pytest.approx(3.0)


@pytest.mark.parametrize("start, stop", [(-1.0, 2.0), (1.0, 5.0), (1.2, 1.8)])
def test_window_peak_refuses_a_window_off_the_data(start, stop):
    with pytest.raises(MeasureError):
        window_peak([0.0, 1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0, 4.0, 5.0], start, stop)


# LV terminal voltages

def lv_columns():
    return {
        "0": np.zeros(3),
        "v(d1)": np.array([0.2, 1.3, 0.5]),
        "v(g1)": np.array([0.0, 0.0, 1.0]),
        "v(s1)": np.array([0.1, 0.4, 0.1]),
        "v(d2)": np.array([0.9, 0.2, 0.2]),
        "v(g2)": np.array([1.2, 1.2, 1.2]),
    }


def test_terminal_voltages_keep_the_sign_of_the_largest_magnitude():
    found = terminal_voltages(lv_columns(), {"m1": ("v(d1)", "v(g1)", "v(s1)")})["m1"]
    assert found["gs"][:2] == pytest.approx((0.9, 0.9))
    assert found["ds"][:2] == pytest.approx((0.9, 0.9))
    assert found["gd"][:2] == pytest.approx((1.3, -1.3))
    assert found["gd"][2] == 1


def test_terminal_voltages_read_the_ground():
    found = terminal_voltages(lv_columns(), {"m2": ("v(d2)", "v(g2)", "0")})["m2"]
    assert found["gs"][0] == pytest.approx(1.2)
    assert found["gd"][:2] == pytest.approx((1.0, 1.0))


def test_terminal_voltages_refuse_a_missing_column():
    with pytest.raises(MeasureError):
        terminal_voltages(lv_columns(), {"m3": ("v(d3)", "v(g1)", "0")})
    with pytest.raises(MeasureError):
        terminal_voltages(lv_columns(), {})


@pytest.mark.parametrize("order", [("m1", "m2"), ("m2", "m1")])
def test_largest_terminal_voltage_in_either_order(order):
    devices = {"m1": ("v(d1)", "v(g1)", "v(s1)"), "m2": ("v(d2)", "v(g2)", "0")}
    found = terminal_voltages(lv_columns(), {name: devices[name] for name in order})
    magnitude, value, device, pair, _ = largest_terminal_voltage(found)
    assert (device, pair) == ("m1", "gd")
    assert (magnitude, value) == pytest.approx((1.3, -1.3))
    assert largest_terminal_voltage(found, ("gs",))[2:4] == ("m2", "gs")


def test_largest_terminal_voltage_refuses_nothing():
    with pytest.raises(MeasureError):
        largest_terminal_voltage({})


# Runs

def test_case_text_is_one_param_line():
    assert case_text({"mode_high": 1, "vddd_delay": 5e-7, "stop": 1.1e-6}) == ".param mode_high=1 vddd_delay=5e-07 stop=1.1e-06\n"
    with pytest.raises(ValueError):
        case_text({})


def test_every_order_and_steady_state_runs_in_both_modes():
    plan = dict(run_plan())
    assert len(plan) == len(post.MODES) * (len(iq_powerup.CASES) + len(iq_powerup.STEADY))
    assert plan["vddd_first_mode1"]["vcc_delay"] == plan["vddd_first_mode1"]["iref_delay"] > 0
    assert plan["code_255_mode0"] == {"mode_high": 0, "ramp": 0, "ti": 255, "tq": 255, "stop": iq_powerup.STEADY_STOP}
    assert plan["iref_absent_mode0"]["iref_on"] == 0


def test_runs_write_their_cases(tmp_path):
    found = iq_powerup.runs(tmp_path)
    assert len(found) == len(run_plan())
    assert (tmp_path / "iref_late_mode1" / "case.spice").read_text().startswith(".param mode_high=1 iref_delay=1e-06")


# Deck against the tables

def deck_lists():
    """The deck's control-section vector lists, joined across continuation lines."""
    text = re.sub(r"\n\+", " ", iq_powerup.DECK.read_text())
    lists = dict(re.findall(r"^set (\w+) = \( (.*) \)$", text, flags=re.MULTILINE))
    return text, {name: names.split() for name, names in lists.items()}


def test_deck_saves_and_writes_every_column_read():
    text, lists = deck_lists()
    saved = {name for names in lists.values() for name in names}
    assert not set(iq_powerup.columns_read()) - saved
    written = re.search(r"^wrdata \S+ (.*)$", text, flags=re.MULTILINE).group(1).split()
    assert set(written) == {f"${name}" for name in lists}
    assert re.search(r"^save (.*)$", text, flags=re.MULTILINE).group(1).split() == written


def test_deck_takes_the_slower_homotopy():
    assert ".option noopiter gminfactor=2" in slower_homotopy(iq_powerup.DECK.read_text())


# Tables against the cells

def cards(cell):
    """A cell file's lines with continuations joined and comments dropped."""
    text = re.sub(r"\n\+", " ", (CELLS / f"{cell}.spice").read_text())
    return [line.split("$")[0].split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def subcircuit_ports(cell):
    for fields in cards(cell):
        if fields[0].lower() == ".subckt":
            return fields[2:]
    raise AssertionError(f"{cell}: no subcircuit")


def core_instances():
    """Each block instance of iq_core with its port nets."""
    found = {}
    for fields in cards("iq_core"):
        if fields[0].startswith("X") and (CELLS / f"{fields[-1]}.spice").is_file():
            nets = [field for field in fields[1:] if "=" not in field]
            found[fields[0].lower()] = (nets[-1], nets[:-1])
    return found


def core_column(net, instance, ports):
    """The column of a block's net, named as the fixture around iq_core names it."""
    core_ports = subcircuit_ports("iq_core")
    if net in ports:
        outer = core_instances()[instance][1][ports.index(net)]
        if outer == "gnd":
            return "0"
        if outer in core_ports:
            return f"v({outer})" if outer in TOP_PINS or outer.startswith(("ti", "tq")) else f"v(xdut.{outer})"
        return f"v(xdut.xcore.{outer})"
    return f"v(xdut.xcore.{instance}.{net})"


def devices(cell, model):
    """Every device of a model in a cell as (instance, nets)."""
    return [(fields[0].lower(), [field for field in fields[1:] if "=" not in field][:-1])
            for fields in cards(cell) if fields[0].startswith("X") and model in fields]


def test_every_lv_mos_is_read_on_its_own_nets():
    expected = {}
    for instance, (block, _) in core_instances().items():
        if block not in ("trim_dac", "trim_bias"):
            continue
        ports = subcircuit_ports(block)
        for device, nets in devices(block, "sg13_lv_nmos"):
            expected[f"{instance}.{device}"] = tuple(core_column(net, instance, ports) for net in nets[:3])
    assert len(expected) > 70
    assert iq_powerup.LV == expected


def stand_in(device):
    """The table entry that reads a device: a gm side's or a switch's first device, one buffer half,
    one tail."""
    device = re.sub(r"^(xgm[iq]\.xq\d|xquad[iq]\.xq\d)[a-t]$", r"\1a", device)
    device = re.sub(r"^xbuffer\.xq([12])[ab]$", r"xbuffer.xq\1", device)
    return re.sub(r"^xbuffer\.xqt\d$", "xbuffer.xqt", device)


def test_every_npn_is_read_by_a_stand_in_on_its_nets():
    read = set()
    for instance, (block, _) in core_instances().items():
        ports = subcircuit_ports(block)
        for device, nets in devices(block, "npn13G2"):
            name = stand_in(f"{instance}.{device}")
            assert name in iq_powerup.BIPOLAR, name
            _, _, collector, emitter = iq_powerup.BIPOLAR[name]
            assert collector == core_column(nets[0], instance, ports), name

            # a gm device's siblings each have an emitter resistor of their own
            if name == f"{instance}.{device}" or not name.startswith("xgm"):
                assert emitter == core_column(nets[2], instance, ports), name
            read.add(name)
    assert read == set(iq_powerup.BIPOLAR)


# Figures from synthetic runs

def write_run(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_figures_from_synthetic_runs(tmp_path, monkeypatch, capsys):
    time = np.linspace(0.0, 1.0e-6, 11)
    monkeypatch.setattr(iq_powerup, "BIPOLAR", {"q1": ("i(q1)", -1, "v(c1)", "0")})
    monkeypatch.setattr(iq_powerup, "LV", {"m1": ("v(d1)", "v(g1)", "0")})
    monkeypatch.setattr(iq_powerup, "DAC_CURRENTS", {"i": ("i(p)", "i(n)")})
    monkeypatch.setattr(iq_powerup, "CASES", {"iref_absent": {}, "iref_late": {}})
    monkeypatch.setattr(iq_powerup, "REFERENCE_FIRST", ("iref_late",))
    monkeypatch.setattr(iq_powerup, "STEADY", {"middle": (128, 128)})

    # a device at 2 mA in steady state, and at 0.1 mA (lp) or 0.3 mA (hl) as it falls below 1.6 V late
    for number, mode in post.MODES.items():
        flat = np.ones_like(time)
        common = {"v(vcc)": 2.6 * flat, "i(p)": 1e-7 * flat, "i(n)": 2e-7 * flat, "v(g1)": 0.0 * flat}
        steady = common | {"i(vcc)": -5e-2 * flat, "i(q1)": -2e-3 * flat, "v(c1)": 1.0 * flat, "v(d1)": 0.5 * flat}
        absent = common | {"i(vcc)": -2e-6 * flat, "i(q1)": 0.0 * flat, "v(c1)": 2.2 * flat, "v(d1)": 1.0 * flat}
        index = np.arange(len(time))
        late_current = np.where(index < 5, 0.0, np.where(index < 7, -(1 + 2 * number) * 1e-4, -2e-3))
        late_vce = np.where(index <= 5, 2.2, 1.0)
        late = common | {"i(vcc)": -5e-2 * flat, "i(q1)": late_current, "v(c1)": late_vce, "v(d1)": 0.5 + 0.1 * number * flat}
        for name, columns in (("middle", steady), ("iref_absent", absent), ("iref_late", late)):
            write_run(tmp_path / f"{name}_mode{number}" / iq_powerup.OUTPUT, {"time": time, **columns})

    iq_powerup.powerup(tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["stress_iref_late_lp_pct"]) == pytest.approx(5.0)
    assert float(figures["stress_iref_late_pct"]) == pytest.approx(15.0)
    assert float(figures["stress_iref_absent_pct"]) == 0.0
    assert float(figures["vce_iref_absent_v"]) == pytest.approx(2.2)
    assert float(figures["idd_iref_absent_ua"]) == pytest.approx(2.0)
    assert float(figures["dac_i_iref_absent_ua"]) == pytest.approx(0.3)
    assert float(figures["lv_max_v"]) == pytest.approx(1.0)
    assert float(figures["lv_iref_late_v"]) == pytest.approx(0.6)


def test_figures_refuse_a_run_without_a_column(tmp_path, monkeypatch):
    monkeypatch.setattr(iq_powerup, "STEADY", {"middle": (128, 128)})
    write_run(tmp_path / "middle_mode0" / iq_powerup.OUTPUT, {"time": np.linspace(0, 1e-8, 6), "v(vcc)": np.ones(6)})
    with pytest.raises(MeasureError):
        iq_powerup.powerup(tmp_path)
