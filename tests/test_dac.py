"""Trim DAC measurement tests"""

import numpy as np
import pytest

from upmixer.dac import CODES, DacError, channel_figures, decode, dnl_lsb, read_points, worst_channel

UNIT = 7.5e-6
HIGH = 1.2


def ramp(steps):
    return np.concatenate(([0.0], np.cumsum(steps)))


def ideal_steps():
    return np.ones(CODES - 1)


def write_points(path, currents, codes=None, high=HIGH):
    """An appended wrdata file: the header repeats before every point."""
    codes = range(CODES) if codes is None else codes
    header = " ".join(["v(bs0)", *(f"v(bs{bit})" for bit in range(1, 8)), "i(vip)", "i(vin)", "i(vqp)", "i(vqn)"])
    lines = []
    for row, code in enumerate(codes):
        bits = [f"{high * ((code >> bit) & 1):.6e}" for bit in range(8)]
        lines += [header, " ".join(bits + [f"{-value:.9e}" for value in currents[row]])]
    path.write_text("\n".join(lines) + "\n")
    return path


def steering(unit=UNIT, codes=CODES):
    code = np.arange(codes)
    plus = code * unit
    minus = (codes - 1 - code) * unit
    return np.column_stack([plus, minus, plus, minus])


# DNL

def test_ideal_dac_has_no_dnl():
    print("ideal ramp")
    assert dnl_lsb(ramp(ideal_steps())) == pytest.approx(0.0, abs=1e-12)


def test_wide_step_with_narrow_partner_gives_half_lsb():
    steps = ideal_steps()
    steps[100] = 1.5
    steps[200] = 0.5
    print("one step 1.5 LSB wide and one 0.5 LSB wide")
    assert dnl_lsb(ramp(steps)) == pytest.approx(0.5, abs=1e-12)


def test_one_wide_step_against_the_average():
    steps = ideal_steps()
    steps[127] = 1.5
    average = steps.sum() / len(steps)
    print("one step 1.5 LSB wide alone")
    assert dnl_lsb(ramp(steps)) == pytest.approx(1.5 / average - 1, abs=1e-12)


def test_scale_and_sign_leave_dnl_unchanged():
    steps = ideal_steps()
    steps[31] = 1.8
    steps[32] = 0.2
    outputs = ramp(steps)
    print("scaled by 2 and by -1")
    assert dnl_lsb(2 * outputs) == pytest.approx(0.8, abs=1e-12)
    assert dnl_lsb(-outputs) == pytest.approx(0.8, abs=1e-12)


def test_missing_step_is_one_lsb():
    steps = ideal_steps()
    steps[63] = 0.0
    steps[64] = 2.0
    print("missing step")
    assert dnl_lsb(ramp(steps)) == pytest.approx(1.0, abs=1e-12)


def test_non_monotonic_step_beyond_one_lsb():
    steps = ideal_steps()
    steps[127] = -0.5
    steps[128] = 2.5
    print("non-monotonic step")
    assert dnl_lsb(ramp(steps)) == pytest.approx(1.5, abs=1e-12)


@pytest.mark.parametrize("outputs", [[0.0, 1.0], [[0.0, 1.0, 2.0]], [0.0, np.nan, 2.0], [0.0, np.inf, 2.0], [1.0, 2.0, 1.0]])
def test_bad_outputs_raise(outputs):
    print("bad outputs", outputs)
    with pytest.raises(DacError):
        dnl_lsb(outputs)


# Worse channel

@pytest.mark.parametrize("order", [("i", "q"), ("q", "i")])
def test_worse_channel_either_order(order):
    good = ramp(ideal_steps())
    steps = ideal_steps()
    steps[10] = 1.3
    steps[11] = 0.7
    bad = ramp(steps)
    channels = {order[0]: good, order[1]: bad}
    print("bad channel listed", "second" if order[1] == "q" else "first")
    name, value = worst_channel(channels)
    assert name == order[1]
    assert value == pytest.approx(0.3, abs=1e-12)


def test_no_channel_raises():
    with pytest.raises(DacError):
        worst_channel({})


# Channel figures

def test_channel_figures_of_steering_dac():
    currents = steering()
    print("ideal steering DAC of 7.5 uA units")
    difference, figures = channel_figures("i", currents[:, 0], currents[:, 1])
    assert figures["full_scale_i_ma"] == pytest.approx(255 * UNIT * 1e3, rel=1e-12)
    assert figures["full_scale_neg_i_ma"] == pytest.approx(-255 * UNIT * 1e3, rel=1e-12)
    assert figures["step_i_ua"] == pytest.approx(2 * UNIT * 1e6, rel=1e-12)
    assert figures["middle_i_ua"] == pytest.approx(UNIT * 1e6, rel=1e-12)
    assert figures["sum_i_ma"] == pytest.approx(255 * UNIT * 1e3, rel=1e-12)
    assert figures["sum_change_i_ua"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dnl_i_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert difference[-1] > 0 > difference[0]


def test_channel_figures_swapped_sides_change_sign():
    currents = steering()
    _, figures = channel_figures("q", currents[:, 1], currents[:, 0])
    assert figures["full_scale_q_ma"] == pytest.approx(-255 * UNIT * 1e3, rel=1e-12)
    assert figures["middle_q_ua"] == pytest.approx(-UNIT * 1e6, rel=1e-12)


# Codes and files

def test_decode_codes():
    bits = [[HIGH * ((code >> bit) & 1) for bit in range(8)] for code in (0, 1, 128, 255)]
    assert list(decode(bits, HIGH)) == [0, 1, 128, 255]


def test_decode_refuses_a_middle_level():
    bits = [[0.6] + [0.0] * 7]
    with pytest.raises(DacError):
        decode(bits, HIGH)


def test_read_points(tmp_path):
    currents = steering()
    currents[200, 2] += 3e-6
    path = write_points(tmp_path / "dac.txt", currents)
    print("reading", path.name)
    found = read_points(path, HIGH)
    assert np.allclose(found["ip"], currents[:, 0], rtol=1e-8)
    assert np.allclose(found["qn"], currents[:, 3], rtol=1e-8)
    assert found["qp"][200] - found["qp"][199] == pytest.approx(UNIT + 3e-6, rel=1e-6)


def test_read_points_missing_file(tmp_path):
    with pytest.raises(DacError):
        read_points(tmp_path / "none.txt", HIGH)


def test_read_points_empty_file(tmp_path):
    path = tmp_path / "dac.txt"
    path.write_text("")
    with pytest.raises(DacError):
        read_points(path, HIGH)


def test_read_points_short_file(tmp_path):
    path = write_points(tmp_path / "dac.txt", steering()[:200], codes=range(200))
    with pytest.raises(DacError):
        read_points(path, HIGH)


def test_read_points_codes_out_of_order(tmp_path):
    codes = list(range(CODES))
    codes[10], codes[11] = codes[11], codes[10]
    path = write_points(tmp_path / "dac.txt", steering(), codes=codes)
    with pytest.raises(DacError):
        read_points(path, HIGH)


def test_read_points_garbled_field(tmp_path):
    path = write_points(tmp_path / "dac.txt", steering())
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(DacError):
        read_points(path, HIGH)


def test_read_points_missing_column(tmp_path):
    path = write_points(tmp_path / "dac.txt", steering())
    path.write_text(path.read_text().replace("i(vqn)", "i(vqx)"))
    with pytest.raises(DacError):
        read_points(path, HIGH)
