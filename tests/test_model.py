"""Model fit tests on synthetic responses of known answer"""

import math
import re
import subprocess

import numpy as np
import pytest

from upmixer import decks, model, modelbench
from upmixer.measure import MeasureError

from conftest import joined_lines

FREQS = np.geomspace(0.1e9, 4e9, 60)
CARD = model.Card(r_if=110.0, v_ifcm=1.0, h_if=0.9, f_if=1.7e9, q_if=0.65, g_lp=9.0, vsat_lp=0.15, g_hl=7.0, vsat_hl=0.30,
                  r_lo=80.0, v_knee=model.KNEE_VOLTS, leak_lp=2e-3, leak_hl=3e-3, r_out=model.OUTPUT_OHMS,
                  r_iref=9e3, i_lp=19e-3, i_hl=29e-3)


# IF low-pass

@pytest.mark.parametrize("gain, natural, quality", [(0.47, 1.7e9, 0.69), (1.0, 3.4e9, 0.5), (0.2, 0.9e9, 1.2)])
def test_fit_lowpass_recovers_parameters(gain, natural, quality):
    fitted = model.fit_lowpass(FREQS, model.lowpass(FREQS, gain, natural, quality))
    print("fitted:", fitted)
    assert fitted == pytest.approx((gain, natural, quality), rel=1e-6)


def test_fit_lowpass_tells_a_doubled_frequency():
    low = model.fit_lowpass(FREQS, model.lowpass(FREQS, 0.5, 1.5e9, 0.7))
    high = model.fit_lowpass(FREQS, model.lowpass(FREQS, 0.5, 3.0e9, 0.7))
    print("natural frequencies:", low[1], high[1])
    assert high[1] / low[1] == pytest.approx(2.0, rel=1e-6)


def test_fit_error_reads_a_mismatch():
    magnitudes = model.lowpass(FREQS, 0.5, 1.5e9, 0.7)
    magnitudes[10] *= 10 ** (0.5 / 20)
    error = model.fit_error_db(FREQS, magnitudes, 0.5, 1.5e9, 0.7)
    print("error:", error)
    assert error == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("freqs, magnitudes", [
    (FREQS[:3], np.ones(3)),
    (FREQS, np.ones(59)),
    (FREQS, np.where(FREQS > 1e9, np.nan, 1.0)),
    (FREQS, -model.lowpass(FREQS, 0.5, 1.5e9, 0.7)),
    (FREQS, FREQS**2 / (FREQS**2 + 1e18)),
])
def test_fit_lowpass_refuses_bad_input(freqs, magnitudes):
    with pytest.raises(MeasureError):
        model.fit_lowpass(freqs, magnitudes)


def test_port_resistance():
    assert model.port_resistance(0.5) == pytest.approx(100.0)
    assert model.port_resistance(110.0 / 210.0) == pytest.approx(110.0)
    for ratio in (0.0, 1.0, -0.2, 1.5):
        with pytest.raises(MeasureError):
            model.port_resistance(ratio)


# Describing functions

def test_switch_fundamental_limits():
    hard = model.switch_fundamental(5.0, knee=0.001)
    soft = model.switch_fundamental(1e-4, knee=1.0)
    print("hard, soft:", hard, soft)
    assert hard == pytest.approx(4 / math.pi, rel=1e-3)
    assert soft == pytest.approx(1e-4, rel=1e-6)


def test_one_db_drive_against_a_fine_integral():
    drive = model.one_db_drive()
    theta = np.linspace(0, 2 * np.pi, 200001)
    first = np.trapezoid(np.tanh(drive * np.sin(theta)) * np.sin(theta), theta) / np.pi
    print("drive:", drive, "gain:", first / drive)
    assert first / drive == pytest.approx(10 ** (-1 / 20), abs=1e-5)

    # a small drive stays linear and a large one is clipped to 4/pi of the saturation
    assert model.tanh_fundamental(1e-4, 0.2) == pytest.approx(1e-4, rel=1e-6)
    assert model.tanh_fundamental(100.0, 0.2) == pytest.approx(0.2 * 4 / math.pi, rel=1e-2)


def test_fundamental_refuses_no_amplitude():
    for amplitude in (0.0, -1.0):
        with pytest.raises(MeasureError):
            model.fundamental(np.tanh, amplitude)


# Whole fit

def synthetic_mode(card, mode, lo_emf=1.26):
    """What the transistor benches would read if the circuit were the model itself."""
    drive = np.array([-30.0, -14, -12, -10, -8, -6, -4, -2])
    output = model.model_output_dbm(card, mode, drive, 1e9, lo_emf=lo_emf)
    lo_volts = lo_emf * card.r_lo / (card.r_lo + model.SOURCE_OHMS)
    leak = (card.leak_lp if mode == "lp" else card.leak_hl) * lo_volts * 0.5
    return model.ModeRun(if_freq=1e9, drive_dbm=drive, output_dbm=output, lo_emf=lo_emf, lo_port=lo_volts, leak=leak,
                         supply_amps=card.i_lp if mode == "lp" else card.i_hl, iref_volts=0.9, if_common_volts=1.0)


def test_fit_recovers_a_known_card():
    share = CARD.r_if / (CARD.r_if + model.SOURCE_OHMS)
    network = model.NetworkRun(FREQS, model.lowpass(FREQS, CARD.h_if * share, CARD.f_if, CARD.q_if), share)
    fitted = model.fit(network, {mode: synthetic_mode(CARD, mode) for mode in ("lp", "hl")})
    for name, value in CARD.items():
        print(f"{name}: {getattr(fitted, name):.6g} against {value:.6g}")
    for name in ("r_if", "h_if", "f_if", "q_if", "g_lp", "g_hl", "r_lo", "leak_lp", "leak_hl", "i_lp", "i_hl"):
        assert getattr(fitted, name) == pytest.approx(getattr(CARD, name), rel=1e-4), name

    # the compression point is read between drive steps, so the saturation is near
    assert fitted.vsat_lp == pytest.approx(CARD.vsat_lp, rel=0.03)
    assert fitted.vsat_hl == pytest.approx(CARD.vsat_hl, rel=0.03)
    assert fitted.r_iref == pytest.approx(9e3)


def test_fit_keeps_the_modes_apart():
    swapped = model.Card(**{**dict(CARD.items()), "g_lp": CARD.g_hl, "g_hl": CARD.g_lp})
    share = CARD.r_if / (CARD.r_if + model.SOURCE_OHMS)
    network = model.NetworkRun(FREQS, model.lowpass(FREQS, CARD.h_if * share, CARD.f_if, CARD.q_if), share)
    fitted = model.fit(network, {mode: synthetic_mode(swapped, mode) for mode in ("lp", "hl")})
    print("gains:", fitted.g_lp, fitted.g_hl)
    assert fitted.g_lp == pytest.approx(CARD.g_hl, rel=1e-4)
    assert fitted.g_hl == pytest.approx(CARD.g_lp, rel=1e-4)


def test_model_line_names_every_parameter():
    line = CARD.model_line()
    print(line)
    assert line.startswith(".model mixer upmixer_va ")
    assert "f_if=1.7e+09" in line and "vsat_hl=0.3" in line
    assert len(line.split()) == 3 + len(CARD.items())


# Bench helpers

def test_if_sources_chain_the_tones():
    from upmixer.modelbench import if_sources
    text = if_sources([(0.5e9, -30, 0), (2.5e9, -30, 90), (1e9, -20, 0)])
    print(text)
    lines = text.split("\n")
    assert [line.split()[1:3] for line in lines[:3]] == [["ifa", "ifs1"], ["ifs1", "ifs2"], ["ifs2", "ifb"]]
    assert f"{model.emf_from_dbm(-20):.6g}" in lines[2] and "1e+09" in lines[2]
    assert model.emf_from_dbm(-30) == pytest.approx(math.sqrt(8 * 100 * 1e-6))
    assert if_sources([]) == "VIF ifa ifb 0\n"


def test_read_network(tmp_path):
    from upmixer.modelbench import read_network
    good = tmp_path / "good.txt"
    rows = [f"{freq:.6e} {0.47:.6e} {0.52:.6e}" for freq in np.geomspace(1e7, 5e9, 12)]
    good.write_text("frequency base port\n" + "\n".join(rows) + "\n")
    freqs, base, port = read_network(good)
    assert len(freqs) == 12 and base[0] == pytest.approx(0.47) and port[-1] == pytest.approx(0.52)

    # wrong header, short, garbled
    for name, text in (("header.txt", "frequency port base\n" + "\n".join(rows)),
                       ("short.txt", "frequency base port\n" + "\n".join(rows[:3])),
                       ("garbled.txt", "frequency base port\n" + "\n".join(rows[:11] + ["1e9 x 0.5"]))):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(MeasureError):
            read_network(path)


# Bench decks

COMPILED_DECKS = ("model_compiled_tones", "model_sweep", "model_filter_grid")


def deck_lines(name):
    """Lines of a bench deck with its continuation lines joined."""
    return joined_lines((decks.BENCHES / f"{name}.sp").read_text())


def test_tone_params_silence_the_sources_left_over():
    two = modelbench.tone_params([(0.5e9, -30), (2.5e9, -20)], 2)
    one = modelbench.tone_params([(1.25e9, -30)], 2)
    silent = modelbench.tone_params([], 1)
    print("two tones:", two)
    print("one tone:", one)
    print("silent:", silent)
    assert two == {"freq1": 0.5e9, "emf1": model.emf_from_dbm(-30), "freq2": 2.5e9, "emf2": model.emf_from_dbm(-20)}
    assert one["freq1"] == 1.25e9 and one["emf1"] == model.emf_from_dbm(-30) and one["emf2"] == 0.0
    assert silent == {"freq1": modelbench.FIT_FREQ, "emf1": 0.0}
    with pytest.raises(ValueError):
        modelbench.tone_params([(0.5e9, -30)] * 2, 1)


def test_card_params_carry_the_digits_of_the_card():
    card = model.Card(**{**dict(CARD.items()), "f_if": 1.703114567e9, "leak_lp": 2.94472449e-4})
    params = modelbench.card_params(card)
    print("deck parameters:", params)
    assert list(params) == [name for name, _ in card.items()]
    written = dict(word.split("=") for word in card.model_line().split()[3:])
    assert {name: float(decks.value_text(value)) for name, value in params.items()} == {name: float(value) for name, value in written.items()}
    assert params["f_if"] == 1.70311e9


@pytest.mark.parametrize("name", COMPILED_DECKS)
def test_compiled_decks_set_every_card_parameter(name):
    lines = deck_lines(name)
    card = [line for line in lines if line.startswith(".model mixer upmixer_va ")]
    print(name, card)
    assert len(card) == 1
    assert card[0].split()[3:] == [f"{field}={{{field}}}" for field, _ in CARD.items()]
    params = {word.split("=")[0] for line in lines if line.startswith(".param ") for word in line.split()[1:]}
    assert {field for field, _ in CARD.items()} <= params

    # the compiled model stands in for the transistors
    assert ".include $SIGNOFF_HEADER" in lines and ".include $SIGNOFF_NETLIST" not in lines


def test_transistor_decks_take_the_corner_netlist(corner):
    runs = modelbench.network_runs() + modelbench.gain_runs(1) + modelbench.compare_runs()
    print(len(runs), "transistor runs:", ", ".join(name for name, _, _ in runs))
    assert len(runs) == 2 + 1 + len(modelbench.FIT_LEVELS[1]) + 2 * len(modelbench.COMPARE_RUNS)
    for name, text, outputs in runs:
        assert ".include /run/header.spice\n.include /run/cells.spice\n" in text, name
        assert "$SIGNOFF" not in text and "NDUT" not in text, name
        assert outputs == [modelbench.NETWORK_OUTPUT if name.startswith("network") else modelbench.TONE_OUTPUT]
    texts = {name: text for name, text, _ in runs}

    # a gain step and the leak run have one source, the two-tone comparison two
    assert texts["gain_mode1_-9"].startswith("* model_one_tone: ")
    assert ".param mode_high=1 plo=3 stop=1.8e-09\n" in texts["gain_mode1_-9"]
    assert f".param freq1=1000000000 emf1={decks.value_text(model.emf_from_dbm(-9))}\n" in texts["gain_mode1_-9"]
    assert ".param freq1=1000000000 emf1=0\n" in texts["leak_mode1"] and "stop=9.35e-10" in texts["leak_mode1"]
    assert texts["transistors_0g5_2g5_mode0"].startswith("* model_two_tones: ")
    assert "VIF2 ifs1 ifb" in texts["transistors_0g5_2g5_mode0"] and "VIF2" not in texts["transistors_1g25_mode0"]


def test_model_runs_carry_the_card(corner):
    runs = modelbench.compare_runs(CARD) + modelbench.model_compression_runs(CARD)
    print(len(runs), "model runs:", ", ".join(name for name, _, _ in runs))
    card_line = ".param r_if=110 v_ifcm=1 h_if=0.9 f_if=1700000000 q_if=0.65\n"
    for name, text, _ in runs:
        assert name.startswith("model_")
        assert ".include /run/header.spice\n" in text and "/run/cells.spice" not in text, name
        assert card_line in text, name

    # one sweep a mode over every drive step
    sweeps = {name: (text, outputs) for name, text, outputs in runs if name.startswith("model_compression")}
    assert sorted(sweeps) == ["model_compression_mode0", "model_compression_mode1"]
    text, outputs = sweeps["model_compression_mode1"]
    assert ".param pif=-30 pif_first=-30 pif_last=2 pif_step=1\n" in text
    assert outputs == [f"compression_{level}.txt" for level in modelbench.MODEL_LEVELS]


def test_grid_deck_holds_the_grid():
    sources = [line.split(maxsplit=3) for line in deck_lines("model_filter_grid") if line.startswith("VIF")]
    print(len(sources), "grid sources")

    # sources in series from ifa to ifb
    nets = [source[1:3] for source in sources]
    assert nets[0][0] == "ifa" and nets[-1][1] == "ifb"
    assert all(left[1] == right[0] for left, right in zip(nets, nets[1:]))

    # every grid tone but the one apart, each at the grid EMF in Newman's phase of the whole grid
    count = len(modelbench.GRID_TONES)
    expected = [(freq, modelbench.newman_phase(number, count)) for number, freq in enumerate(modelbench.GRID_TONES)
                if freq != modelbench.GRID_APART]
    found = [re.fullmatch(r"SIN\(0 \{emf\} (\S+) 0 0 (\S+)\)", source[3]).groups() for source in sources]
    assert [(float(freq), float(phase)) for freq, phase in found] == [(freq, float(f"{phase:.4g}")) for freq, phase in expected]
    default = next(line for line in deck_lines("model_filter_grid") if line.startswith(".param mode_high"))
    assert f"emf={model.emf_from_dbm(modelbench.GRID_DBM):.6g}" in default


def test_grid_deck_sources_are_their_generator_output():
    written = [line for line in deck_lines("model_filter_grid") if line.startswith("VIF")]
    assert written == modelbench.grid_sources().splitlines()


def test_sweep_control_writes_each_step(tmp_path):
    """The sweep deck's own control section on a divider, to check its step files and drives."""
    text = (decks.BENCHES / "model_sweep.sp").read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    (tmp_path / "sweep.sp").write_text(
        "* sweep control on a divider\n"
        ".param stop=2n pif=-30 pif_first=-3 pif_last=-1 pif_step=1\n"
        ".csparam stop={stop}\n.csparam pif_first={pif_first}\n.csparam pif_last={pif_last}\n.csparam pif_step={pif_step}\n"
        ".param aif={sqrt(800*1e-3*pow(10, pif/10))}\n"
        "VIF ifa ifb SIN(0 {aif} 1.25g)\nVB ifb 0 0\nR1 ifa rfout 50\nR2 rfout 0 50\n"
        ".save v(rfout) v(ifa) v(ifb)\n" + control + "\n.end\n")
    print("running the sweep control in", tmp_path)
    subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp_path, check=True, capture_output=True)

    for level in (-3, -2, -1):
        columns = modelbench.tone_columns(tmp_path / f"compression_{level}.txt")
        peak = np.max(np.abs(columns["v(ifa)"]))
        print(f"{level} dBm: EMF peak {peak:.5f} V")
        assert peak == pytest.approx(model.emf_from_dbm(level), rel=1e-3)
    assert sorted(path.name for path in tmp_path.glob("compression_*.txt")) == [f"compression_{level}.txt" for level in (-1, -2, -3)]
