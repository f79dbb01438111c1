"""Trim DAC measurement tests"""

import numpy as np
import pytest

from upmixer import dac
from upmixer.dac import CODES, PLAN, DacError, channel_figures, decode, dnl_lsb, read_points, settled, worst_channel

UNIT = 7.5e-6
HIGH = 1.2
STEER = 0.2


def ramp(steps):
    return np.concatenate(([0.0], np.cumsum(steps)))


def ideal_steps():
    return np.ones(CODES - 1)


def code_lines(code, high=HIGH):
    """True then complement line levels of one code, bit 0 first, segments last."""
    true = [(code >> bit) & 1 for bit in range(6)] + [int(code >= 64 * number) for number in range(1, 4)]
    return [high * level for level in true], [high * (1 - level) for level in true]


def steering_dac(offset=0.0, steps=None):
    """A steering DAC's own output at every code: odd multiples of the unit, plus an offset."""
    steps = ideal_steps() if steps is None else steps
    return offset + 2 * UNIT * (ramp(steps) - (CODES - 1) / 2)


def state_row(codes, signs, own, total=40e-3, emitters=(1.25, 1.26), high=HIGH, fraction=None):
    """One sweep point; fraction moves every line halfway to its other level."""
    columns = {}
    for channel, code, sign in zip("iq", codes, signs):
        plus, minus = dac.STEERING[channel]
        columns[plus], columns[minus] = 2.0 + sign * STEER / 2, 2.0 - sign * STEER / 2
        true, complement = code_lines(code, high)
        if fraction is not None:
            true = [level + fraction * (high - 2 * level) for level in true]
            complement = [high - level for level in true]
        names_true, names_complement = dac.line_columns(channel)
        columns |= dict(zip(names_true, true)) | dict(zip(names_complement, complement))
        for name, level in zip(dac.EMITTERS[channel], emitters):
            columns[name] = level
    difference = sum(sign * own[channel][code] for channel, code, sign in zip("iq", codes, signs))
    columns["i(voutp)"], columns["i(voutn)"] = (total + difference) / 2, (total - difference) / 2
    return columns


def sweep_rows(own, plan=PLAN, **keywords):
    """Settled points of the plan with a half-way point between each two: lines halfway
    between two codes, or a quad balanced between two steerings."""
    rows = []
    for number, (code_i, code_q, sign_i, sign_q) in enumerate(plan):
        if number and plan[number - 1][:2] == (code_i, code_q):
            before = plan[number - 1][2:]
            signs = [sign if sign == old else 0 for sign, old in zip((sign_i, sign_q), before)]
            rows.append(state_row((code_i, code_q), signs, own, **keywords))
        elif number:
            rows.append(state_row((code_i, code_q), (sign_i, sign_q), own, fraction=0.5, **keywords))
        rows.append(state_row((code_i, code_q), (sign_i, sign_q), own, **keywords))
    return rows


def write_sweep(path, rows):
    header = ["v-sweep", *rows[0]]
    lines = [" ".join(header)]
    for number, row in enumerate(rows):
        lines.append(" ".join([f"{number:.10e}", *(f"{row[name]:.12e}" for name in header[1:])]))
    path.write_text("\n".join(lines) + "\n")
    return path


def known_outputs():
    steps = ideal_steps()
    steps[99] = 1.4
    steps[100] = 0.6
    return {"i": steering_dac(40e-6), "q": steering_dac(-25e-6, steps)}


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
    own = steering_dac()
    total = 40e-3 + np.linspace(0, 3e-6, CODES)
    emitter = np.linspace(1.26, 1.25, CODES)
    print("ideal steering DAC of 7.5 uA units")
    figures = channel_figures("i", own, total, emitter)
    assert figures["full_scale_i_ma"] == pytest.approx(255 * UNIT * 1e3, rel=1e-12)
    assert figures["full_scale_neg_i_ma"] == pytest.approx(-255 * UNIT * 1e3, rel=1e-12)
    assert figures["step_i_ua"] == pytest.approx(2 * UNIT * 1e6, rel=1e-12)
    assert figures["middle_i_ua"] == pytest.approx(UNIT * 1e6, rel=1e-12)
    assert figures["sum_change_i_ua"] == pytest.approx(3.0, rel=1e-9)
    assert figures["emitter_level_i_v"] == pytest.approx(1.25, rel=1e-12)
    assert figures["dnl_i_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_channel_figures_falling_dac_changes_sign():
    figures = channel_figures("q", -steering_dac(), np.full(CODES, 40e-3), np.full(CODES, 1.0))
    assert figures["full_scale_q_ma"] == pytest.approx(-255 * UNIT * 1e3, rel=1e-12)
    assert figures["middle_q_ua"] == pytest.approx(-UNIT * 1e6, rel=1e-12)
    assert figures["step_q_ua"] == pytest.approx(-2 * UNIT * 1e6, rel=1e-12)


# Code lines

def test_decode_codes():
    codes = (0, 1, 63, 64, 127, 128, 191, 192, 255)
    true, complement = zip(*(code_lines(code) for code in codes))
    print("decoding", codes)
    assert list(decode(true, complement, HIGH)) == list(codes)


def test_decode_refuses_a_middle_level():
    true, complement = code_lines(5)
    true[2] = 0.6
    with pytest.raises(DacError):
        decode([true], [complement], HIGH)


def test_decode_refuses_a_complement_at_the_true_level():
    true, complement = code_lines(5)
    complement[0] = true[0]
    with pytest.raises(DacError):
        decode([true], [complement], HIGH)


def test_decode_refuses_a_broken_thermometer():
    true, complement = code_lines(64)
    true[6:] = [0.0, HIGH, 0.0]
    complement[6:] = [HIGH, 0.0, HIGH]
    with pytest.raises(DacError):
        decode([true], [complement], HIGH)


def test_decode_refuses_a_short_row():
    true, complement = code_lines(3)
    with pytest.raises(DacError):
        decode([true[:8]], [complement[:8]], HIGH)


def test_settled_rows():
    levels = [[0.0, HIGH], [0.01, HIGH - 0.02], [0.3 * HIGH, 0.7 * HIGH], [0.0, 0.9 * HIGH]]
    assert list(settled(levels, HIGH)) == [True, True, False, False]


# Sweep files

def test_read_points_known_outputs(tmp_path):
    own = known_outputs()
    path = write_sweep(tmp_path / "trim_dac.txt", sweep_rows(own))
    print("reading", path.name, "with offsets of +40 and -25 uA and one wide step in Q")
    found = read_points(path, HIGH)
    assert np.allclose(found["i"]["own"], own["i"], rtol=0, atol=1e-12)
    assert np.allclose(found["q"]["own"], own["q"], rtol=0, atol=1e-12)
    assert np.allclose(found["i"]["total"], 40e-3, rtol=1e-12)
    assert np.allclose(found["q"]["emitter"], 1.25, rtol=1e-12)
    assert dnl_lsb(found["q"]["own"]) == pytest.approx(0.4, rel=1e-6)
    assert worst_channel({channel: found[channel]["own"] for channel in "iq"})[0] == "q"


def test_read_points_vddd_low(tmp_path):
    own = known_outputs()
    path = write_sweep(tmp_path / "trim_dac.txt", sweep_rows(own, high=1.08))
    found = read_points(path, 1.08)
    assert np.allclose(found["i"]["own"], own["i"], rtol=0, atol=1e-12)


def test_read_points_missing_file(tmp_path):
    with pytest.raises(DacError):
        read_points(tmp_path / "none.txt", HIGH)


def test_read_points_empty_file(tmp_path):
    path = tmp_path / "trim_dac.txt"
    path.write_text("")
    with pytest.raises(DacError):
        read_points(path, HIGH)


def test_read_points_short_sweep(tmp_path):
    rows = sweep_rows(known_outputs())
    path = write_sweep(tmp_path / "trim_dac.txt", rows[:700])
    print("sweep stopped at point 700")
    with pytest.raises(DacError):
        read_points(path, HIGH)


def test_read_points_codes_out_of_order(tmp_path):
    plan = list(PLAN)
    plan[10], plan[11] = plan[11], plan[10]
    path = write_sweep(tmp_path / "trim_dac.txt", sweep_rows(known_outputs(), plan))
    with pytest.raises(DacError):
        read_points(path, HIGH)


def test_read_points_held_code_moves(tmp_path):
    plan = list(PLAN)
    plan[40] = (40, 1, 1, 1)
    path = write_sweep(tmp_path / "trim_dac.txt", sweep_rows(known_outputs(), plan))
    with pytest.raises(DacError):
        read_points(path, HIGH)


def test_read_points_no_flips(tmp_path):
    path = write_sweep(tmp_path / "trim_dac.txt", sweep_rows(known_outputs(), PLAN[:-2]))
    with pytest.raises(DacError):
        read_points(path, HIGH)


def test_read_points_quads_that_do_not_flip(tmp_path):
    rows = sweep_rows(known_outputs())
    last = rows[-1]
    last["i(voutp)"], last["i(voutn)"] = last["i(voutn)"], last["i(voutp)"]
    path = write_sweep(tmp_path / "trim_dac.txt", rows)
    print("the last point's output as if neither quad had flipped")
    with pytest.raises(DacError):
        read_points(path, HIGH)


def test_read_points_flipped_output_off_its_mirror(tmp_path):
    rows = sweep_rows(known_outputs())
    last = rows[-1]
    level = abs(last["i(voutp)"] - last["i(voutn)"])
    last["i(voutp)"] += 0.05 * level
    path = write_sweep(tmp_path / "trim_dac.txt", rows)
    print("flipped output 2.5 % of its level off the mirror")
    with pytest.raises(DacError):
        read_points(path, HIGH)


def test_read_points_mismatch_sized_mirror_error_keeps_the_dnl(tmp_path):
    own = known_outputs()
    rows = sweep_rows(own)
    last = rows[-1]
    level = abs(last["i(voutp)"] - last["i(voutn)"])
    last["i(voutp)"] += 0.012 * level
    path = write_sweep(tmp_path / "trim_dac.txt", rows)
    print("flipped output 0.6 % of its level off the mirror, near the largest of the 20 mismatch samples")
    points = read_points(path, HIGH)
    for channel in "iq":
        assert dnl_lsb(points[channel]["own"]) == pytest.approx(dnl_lsb(own[channel]), abs=1e-9)


def test_read_points_garbled_field(tmp_path):
    path = write_sweep(tmp_path / "trim_dac.txt", sweep_rows(known_outputs()))
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(DacError):
        read_points(path, HIGH)


def test_read_points_missing_column(tmp_path):
    path = write_sweep(tmp_path / "trim_dac.txt", sweep_rows(known_outputs()))
    path.write_text(path.read_text().replace("v(xcore.gqn)", "v(xcore.gqx)"))
    with pytest.raises(DacError):
        read_points(path, HIGH)


def test_read_points_nan(tmp_path):
    rows = sweep_rows(known_outputs())
    rows[30]["i(voutn)"] = float("nan")
    path = write_sweep(tmp_path / "trim_dac.txt", rows)
    with pytest.raises(DacError):
        read_points(path, HIGH)
