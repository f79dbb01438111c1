"""Measurement function tests"""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from upmixer.measure import (
    MeasureError,
    available_power_dbm,
    compression_point,
    conversion_gain_db,
    emf_for_available_dbm,
    flatness_db,
    largest_rise_db,
    largest_vce,
    read_waveforms,
    rejection_db,
    tone,
    tone_power_dbm,
    oip3_dbm,
)

CASES = Path(__file__).parent / "cases"
GRID = 50e6

# 0.05 GHz to 4 GHz on the IF grid
IF_FREQS = GRID * np.arange(1, 81)


def db_error(measured, expected):
    return abs(20 * math.log10(abs(measured) / expected))


def simulator_time(stop=30e-9, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 9e-12, size=int(stop / 4e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def write_lines(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def response(points):
    gains = np.full(len(IF_FREQS), -20.0)
    for freq, gain in points.items():
        gains[np.argmin(abs(IF_FREQS - freq))] = gain
    return gains


# Waveform files

def test_read_waveforms_names_and_breakpoints():
    columns = read_waveforms(CASES / "measure_wrdata.txt")
    print("columns:", list(columns))
    assert list(columns) == ["time", "v(rfout)", "v(rfout_b)"]
    assert len(columns["time"]) == 7
    assert np.all(np.diff(columns["time"]) > 0)
    assert columns["v(rfout)"][-1] == pytest.approx(5e-3)
    assert columns["v(rfout_b)"][-1] == pytest.approx(-5e-3)


GOOD_ROWS = [f"{step * 1e-12:.8e} {step * 0.1:.8e}" for step in range(8)]

GARBLED = {
    "empty": [],
    "blank": ["", "   "],
    "no header": GOOD_ROWS,
    "header only": ["time v(out)"],
    "text in number": ["time v(out)"] + GOOD_ROWS[:3] + ["3.0e-12 abc"] + GOOD_ROWS[4:],
    "short row": ["time v(out)"] + GOOD_ROWS[:3] + ["3.0e-12"] + GOOD_ROWS[4:],
    "long row": ["time v(out)"] + GOOD_ROWS[:3] + ["3.0e-12 0.3 0.4"] + GOOD_ROWS[4:],
    "nan": ["time v(out)"] + GOOD_ROWS[:3] + ["3.0e-12 nan"] + GOOD_ROWS[4:],
    "decreasing time": ["time v(out)"] + GOOD_ROWS[:3] + ["1.0e-12 0.3"] + GOOD_ROWS[4:],
    "too few rows": ["time v(out)"] + GOOD_ROWS[:3],
    "repeated name": ["time v(out) time v(out)"] + [row + " " + row for row in GOOD_ROWS],
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_read_waveforms_refuses_garbled_input(tmp_path, case):
    print("garbled input:", case)
    path = write_lines(tmp_path / "wave.txt", GARBLED[case])
    with pytest.raises(MeasureError):
        read_waveforms(path)


def test_read_waveforms_accepts_clean_rows(tmp_path):
    path = write_lines(tmp_path / "wave.txt", ["time v(out)"] + GOOD_ROWS)
    assert len(read_waveforms(path)["v(out)"]) == 8


def test_read_waveforms_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_waveforms(tmp_path / "absent.txt")


# Tones

def test_tone_amplitude_and_phase():
    time = simulator_time()
    result = tone(time, 0.3 * np.cos(2 * np.pi * 1.25e9 * time + 0.7), 1.25e9, 5e-9, 25e-9)
    print(f"1.25 GHz tone: {abs(result):.5f} V at {np.angle(result):.4f} rad")
    assert db_error(result, 0.3) < 0.05
    assert np.angle(result) == pytest.approx(0.7, abs=0.01)


MULTITONE = [
    (0.1e9, 0.20, 0.3),
    (0.35e9, 0.05, -1.2),
    (0.8e9, 0.12, 2.0),
    (1.25e9, 0.30, 0.0),
    (2.5e9, 0.08, -2.5),
    (3.75e9, 0.02, 1.0),
]


def test_multitone_on_the_if_grid():
    time = simulator_time()
    values = 0.5 + sum(amplitude * np.cos(2 * np.pi * freq * time + phase)
                       for freq, amplitude, phase in MULTITONE)

    for freq, amplitude, phase in MULTITONE:
        result = tone(time, values, freq, 5e-9, 25e-9)
        print(f"{freq / 1e9:.2f} GHz: {abs(result):.5f} V, expected {amplitude:.5f} V")
        assert db_error(result, amplitude) < 0.05
        assert np.angle(result) == pytest.approx(phase, abs=0.02)

    # check an empty bin stays empty
    assert abs(tone(time, values, 0.6e9, 5e-9, 25e-9)) < 1e-3


def test_tone_refuses_half_bin_window():
    time = simulator_time()
    values = 0.3 * np.cos(2 * np.pi * 1.25e9 * time)
    with pytest.raises(MeasureError):
        tone(time, values, 1.25e9, 5e-9, 15e-9)
    assert db_error(tone(time, values, 25 * GRID, 5e-9, 25e-9), 0.3) < 0.05


def test_tone_refuses_window_outside_data():
    time = simulator_time()
    values = np.cos(2 * np.pi * 1e9 * time)
    with pytest.raises(MeasureError):
        tone(time, values, 1e9, 15e-9, 35e-9)
    with pytest.raises(MeasureError):
        tone(time, values, 1e9, -5e-9, 15e-9)


def test_tone_power_into_load():
    time = simulator_time()
    for amplitude, load, expected in [(1.0, 50.0, 10.0), (0.5, 50.0, 3.9794), (1.0, 100.0, 6.9897)]:
        values = amplitude * np.cos(2 * np.pi * 1.25e9 * time)
        power = tone_power_dbm(time, values, 1.25e9, 5e-9, 25e-9, load_ohms=load)
        print(f"{amplitude} V into {load} ohm: {power:.3f} dBm")
        assert power == pytest.approx(expected, abs=0.05)


def test_available_power():
    assert available_power_dbm(math.sqrt(0.4), 50.0) == pytest.approx(0.0, abs=1e-9)
    assert available_power_dbm(0.2, 50.0) == pytest.approx(-10.0, abs=1e-9)
    assert emf_for_available_dbm(-10.0, 50.0) == pytest.approx(0.2, rel=1e-9)
    assert emf_for_available_dbm(available_power_dbm(0.37, 75.0), 75.0) == pytest.approx(0.37, rel=1e-9)


def test_conversion_gain_sign_and_checks():
    assert conversion_gain_db(-5.0, -8.0) == pytest.approx(3.0)
    assert conversion_gain_db(-8.0, -5.0) == pytest.approx(-3.0)
    for output, source in [(math.nan, -8.0), (-5.0, -math.inf), ("high", -8.0)]:
        with pytest.raises(MeasureError):
            conversion_gain_db(output, source)


def test_tone_on_ngspice_output(tmp_path):
    deck = tmp_path / "tone.cir"
    deck.write_text(
        "tone through a matched divider\n"
        "V1 a 0 SIN(0 0.25 1.25G)\n"
        "R1 a b 50\n"
        "R2 b 0 50\n"
        ".tran 2p 25n\n"
        ".control\n"
        "run\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "wrdata wave.txt v(a) v(b)\n"
        ".endc\n"
        ".end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)

    columns = read_waveforms(tmp_path / "wave.txt")
    output = tone_power_dbm(columns["time"], columns["v(b)"], 1.25e9, 5e-9, 25e-9)
    source = available_power_dbm(0.25, 50.0)
    print(f"ngspice divider: {output:.3f} dBm out of {source:.3f} dBm available")
    assert conversion_gain_db(output, source) == pytest.approx(0.0, abs=0.05)


# Frequency responses

def test_flat_response():
    gains = response({0.05e9: 3.0, 1.3e9: -6.0})
    gains[1:25] = -1.0
    assert flatness_db(IF_FREQS, gains, 0.1e9, 1.25e9) == pytest.approx(0.0, abs=1e-12)
    assert largest_rise_db(IF_FREQS, gains, 0.1e9, 1.25e9) == 0.0


def test_band_edges_are_inclusive():
    gains = np.zeros(len(IF_FREQS))
    gains[0], gains[1], gains[24], gains[25] = 5.0, 0.8, -0.7, -6.0
    assert IF_FREQS[1] == pytest.approx(0.1e9) and IF_FREQS[24] == pytest.approx(1.25e9)
    assert flatness_db(IF_FREQS, gains, 0.1e9, 1.25e9) == pytest.approx(1.5)
    assert flatness_db(IF_FREQS, gains, 2 * GRID, 25 * GRID) == pytest.approx(1.5)
    assert flatness_db(IF_FREQS, gains, 0.15e9, 1.2e9) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        flatness_db(IF_FREQS, gains, 1.25e9, 0.1e9)


def test_peaked_response_rises():
    gains = np.zeros(len(IF_FREQS))
    gains[15] = 0.3
    assert largest_rise_db(IF_FREQS, gains, 0.1e9, 1.25e9) == pytest.approx(0.3)
    assert flatness_db(IF_FREQS, gains, 0.1e9, 1.25e9) == pytest.approx(0.3)


def test_falling_response_never_rises():
    gains = -0.1 * np.arange(len(IF_FREQS))
    assert largest_rise_db(IF_FREQS, gains, 0.1e9, 1.25e9) == 0.0
    assert flatness_db(IF_FREQS, gains, 0.1e9, 1.25e9) == pytest.approx(2.3)


@pytest.mark.parametrize("early, late", [(0.2, 0.5), (0.5, 0.2)])
def test_largest_rise_early_and_late(early, late):
    gains = np.zeros(len(IF_FREQS))
    gains[3] = early
    gains[10:] = -1.0
    gains[20:] = -1.0 + late

    # ignore larger rises just outside the band
    gains[0] = -3.0
    gains[25] = 2.0
    rise = largest_rise_db(IF_FREQS, gains, 0.1e9, 1.25e9)
    print(f"rises {early} then {late}: largest {rise:.3f} dB")
    assert rise == pytest.approx(max(early, late))


def test_rise_spans_several_steps():
    gains = np.zeros(len(IF_FREQS))
    gains[5:9] = [-1.0, -0.8, -0.6, -0.4]
    gains[9:] = -2.0
    assert largest_rise_db(IF_FREQS, gains, 0.1e9, 1.25e9) == pytest.approx(0.6)


def test_rejection_sign_and_lookup():
    gains = response({1.25e9: -1.0, 2.5e9: -7.0, 3.75e9: -15.0})
    assert rejection_db(IF_FREQS, gains, 1.25e9, 2.5e9) == pytest.approx(6.0)
    assert rejection_db(IF_FREQS, gains, 1.25e9, 3.75e9) == pytest.approx(14.0)
    assert rejection_db(IF_FREQS, gains, 2.5e9, 1.25e9) == pytest.approx(-6.0)
    with pytest.raises(MeasureError):
        rejection_db(IF_FREQS, gains, 1.25e9, 2.52e9)


@pytest.mark.parametrize("function", [flatness_db, largest_rise_db])
def test_response_input_checks(function):
    with pytest.raises(MeasureError):
        function(IF_FREQS, np.zeros(len(IF_FREQS) - 1), 0.1e9, 1.25e9)
    with pytest.raises(MeasureError):
        function(IF_FREQS[::-1], np.zeros(len(IF_FREQS)), 0.1e9, 1.25e9)
    with pytest.raises(MeasureError):
        function(IF_FREQS, np.zeros(len(IF_FREQS)), 0.12e9, 0.14e9)


# Compression

def compressing_sweep(knee, slope, ripple=(0.1, -0.2, 0.1)):
    drive = np.arange(-30.0, 1.0)
    gain = 10.0 - slope * np.maximum(0.0, drive - knee)
    gain[:len(ripple)] += ripple
    return drive, drive + gain


@pytest.mark.parametrize("knee, slope, expected", [
    (-12.0, 0.3, -9.0 + 0.1 / 0.3),
    (-20.0, 0.4, -17.5),
])
def test_compression_point(knee, slope, expected):
    drive, output = compressing_sweep(knee, slope)
    ip1db, op1db = compression_point(drive, output)
    print(f"knee {knee} dBm: IP1dB {ip1db:.3f} dBm, OP1dB {op1db:.3f} dBm")
    assert ip1db == pytest.approx(expected, abs=1e-9)
    assert op1db == pytest.approx(expected + 9.0, abs=1e-9)


def test_compression_uses_small_signal_mean():
    drive, output = compressing_sweep(-20.0, 0.4)
    ip1db, _ = compression_point(drive, output, small_signal_points=1)
    assert ip1db == pytest.approx(-17.75, abs=1e-9)


def test_compression_takes_first_crossing():
    drive = np.arange(-20.0, 0.0)
    gain = np.full(len(drive), 10.0)
    gain[8:] = [9.5, 8.5, 9.8, 9.9, 8.0, 7.0, 6.0, 5.0, 4.0, 3.0, 2.0, 1.0]
    ip1db, op1db = compression_point(drive, drive + gain)
    assert ip1db == pytest.approx(-11.5)
    assert op1db == pytest.approx(-2.5)


def test_compression_refusals():
    drive, output = compressing_sweep(-12.0, 0.3)
    with pytest.raises(MeasureError):
        compression_point(drive, drive + 10.0)
    with pytest.raises(MeasureError):
        compression_point(drive, drive + 10.0 + 0.3 * np.maximum(0.0, drive + 12.0))
    with pytest.raises(MeasureError):
        compression_point(drive[::-1], output[::-1])
    with pytest.raises(MeasureError):
        compression_point(drive, output[:-1])
    with pytest.raises(MeasureError):
        compression_point(drive[:3], output[:3])


# Two-tone intercept

def cubic_two_tone(amplitudes, cubic, low=1.225e9, high=1.275e9, stop=40e-9):
    """A cubic's output for two tones, with the powers of the tones and upper and lower products."""
    time = np.linspace(0.0, stop, 200001)
    drive = amplitudes[0] * np.cos(2 * np.pi * low * time) + amplitudes[1] * np.cos(2 * np.pi * high * time)
    output = drive - cubic * drive**3
    powers = [tone_power_dbm(time, output, freq, 0.0, stop) for freq in (low, high, 2 * low - high, 2 * high - low)]
    return powers[:2], powers[2:]


def test_oip3_of_a_cubic():
    # y = x - k x^3 has its output intercept at 4/(3k) squared volts
    cubic = 0.5
    wanted, products = cubic_two_tone((0.01, 0.01), cubic)
    expected = 10 * math.log10(4 / (3 * cubic) / (2 * 50.0) / 1e-3)
    print("wanted:", wanted, "products:", products, "expected:", expected)
    assert oip3_dbm(wanted, products) == pytest.approx(expected, abs=0.01)

    # twice the cubic term lowers it by 3 dB
    wanted, products = cubic_two_tone((0.01, 0.01), 2 * cubic)
    assert oip3_dbm(wanted, products) == pytest.approx(expected - 3.0103, abs=0.01)


def test_oip3_takes_weaker_tone_and_stronger_product_in_both_orders():
    for wanted, products in (((-10.0, -12.0), (-70.0, -60.0)), ((-12.0, -10.0), (-60.0, -70.0))):
        print(wanted, products)
        assert oip3_dbm(wanted, products) == pytest.approx(-12.0 + 24.0)


def test_oip3_refusals():
    for wanted, products in (((-10.0,), (-60.0, -60.0)), ((-10.0, -10.0), (-60.0, math.nan)),
                             ((-10.0, -10.0), (-5.0, -60.0)), ((-10.0, "x"), (-60.0, -60.0))):
        with pytest.raises(MeasureError):
            oip3_dbm(wanted, products)


# Device stress

def stress_columns(first_peak, second_peak):
    time = np.linspace(0.0, 1e-9, 101)
    bump = np.exp(-(((time - 0.3e-9) / 0.05e-9) ** 2))
    return {
        "time": time,
        "v(q1c)": 1.1 + first_peak * bump,
        "v(q1e)": np.full(len(time), 1.1),
        "v(q2c)": 0.5 + second_peak * bump[::-1],
        "v(q2e)": np.full(len(time), 0.5),
    }


PAIRS = {"q1": ("v(q1c)", "v(q1e)"), "q2": ("v(q2c)", "v(q2e)")}


@pytest.mark.parametrize("first_peak, second_peak, name", [(1.7, 1.4, "q1"), (1.4, 1.7, "q2")])
def test_largest_vce(first_peak, second_peak, name):
    value, found = largest_vce(stress_columns(first_peak, second_peak), PAIRS)
    print(f"largest vce {value:.3f} V on {found}")
    assert found == name
    assert value == pytest.approx(1.7, abs=1e-6)


def test_largest_vce_missing_column():
    with pytest.raises(MeasureError):
        largest_vce(stress_columns(1.0, 1.0), {**PAIRS, "q3": ("v(q3c)", "v(q1e)")})
