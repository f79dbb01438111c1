"""Model fit tests on synthetic responses of known answer"""

import math

import numpy as np
import pytest

from upmixer import model
from upmixer.measure import MeasureError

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
