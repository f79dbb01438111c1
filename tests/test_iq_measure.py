"""I/Q measurement function tests"""

import math

import numpy as np
import pytest

from upmixer.measure import (
    MeasureError,
    image_rejection_db,
    lo_phasor,
    sidebands_dbm,
    trim_codes,
    trim_matrix,
    trim_offset,
)

LO = 90e9
IF = 1.25e9
WINDOW = (0.8e-9, 2.4e-9)
TIME = np.linspace(0.0, 2.4e-9, 48001)


def peak_volts(dbm, load=50.0):
    return math.sqrt(2 * load * 1e-3 * 10 ** (dbm / 10))


def two_sidebands(upper_dbm, lower_dbm):
    return (peak_volts(upper_dbm) * np.cos(2 * np.pi * (LO + IF) * TIME + 0.3)
            + peak_volts(lower_dbm) * np.cos(2 * np.pi * (LO - IF) * TIME - 1.1)
            + 5e-3 * np.cos(2 * np.pi * LO * TIME))


# sidebands

@pytest.mark.parametrize("upper, lower", [(-20.0, -55.0), (-55.0, -20.0)])
def test_sidebands_in_both_orders(upper, lower):
    found = sidebands_dbm(TIME, two_sidebands(upper, lower), LO, IF, *WINDOW)
    assert found[0] == pytest.approx(upper, abs=0.01)
    assert found[1] == pytest.approx(lower, abs=0.01)
    assert image_rejection_db(*found) == pytest.approx(upper - lower, abs=0.02)


def test_sidebands_refuse_an_if_above_the_lo():
    with pytest.raises(MeasureError):
        sidebands_dbm(TIME, two_sidebands(-20, -50), IF, LO, *WINDOW)


def test_sidebands_refuse_garbled_waveforms():
    with pytest.raises(MeasureError):
        sidebands_dbm(TIME[:-1], two_sidebands(-20, -50), LO, IF, *WINDOW)


@pytest.mark.parametrize("values", [(float("nan"), -40.0), (-10.0, None), (-math.inf, -30.0)])
def test_image_refuses_missing_powers(values):
    with pytest.raises(MeasureError):
        image_rejection_db(*values)


# LO phasor against the source

@pytest.mark.parametrize("source_phase", [0.0, 1.0, -2.5])
def test_phasor_is_read_against_the_source(source_phase):
    source = 0.7 * np.cos(2 * np.pi * LO * TIME + source_phase)
    output = 2e-3 * np.cos(2 * np.pi * LO * TIME + source_phase + 0.4)
    phasor = lo_phasor(TIME, output, source, LO, *WINDOW)
    assert abs(phasor) == pytest.approx(2e-3, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.4, abs=1e-3)


def test_phasor_refuses_a_silent_source():
    with pytest.raises(MeasureError):
        lo_phasor(TIME, np.cos(2 * np.pi * LO * TIME), np.zeros_like(TIME), LO, *WINDOW)


# trim solve

def leak(codes, offset=2e-4 * (0.8 - 0.5j), along_i=-7e-6 + 1e-6j, along_q=2e-6 + 6e-6j):
    return offset + along_i * (codes[0] - 128) + along_q * (codes[1] - 128)


@pytest.mark.parametrize("step", [127, -64])
def test_trim_cancels_a_linear_leak(step):
    middle = leak((128, 128))
    matrix = trim_matrix(middle, leak((128 + step, 128)), leak((128, 128 + step)), step, step)
    offset = trim_offset(matrix, middle)
    assert abs(leak((128 + offset[0], 128 + offset[1]))) < 1e-12
    codes = trim_codes((128, 128), offset)
    assert abs(leak(codes)) < abs(middle) / 50


def test_trim_takes_unequal_steps_in_both_orders():
    middle = leak((128, 128))
    for codes_i, codes_q in ((100, 30), (30, 100)):
        matrix = trim_matrix(middle, leak((128 + codes_i, 128)), leak((128, 128 + codes_q)), codes_i, codes_q)
        offset = trim_offset(matrix, middle)
        assert abs(leak((128 + offset[0], 128 + offset[1]))) < 1e-12


def test_trim_refuses_parallel_axes():
    middle = leak((128, 128), along_q=-14e-6 + 2e-6j)
    with pytest.raises(MeasureError):
        trim_matrix(middle, leak((255, 128), along_q=-14e-6 + 2e-6j), leak((128, 255), along_q=-14e-6 + 2e-6j), 127, 127)


def test_trim_refuses_a_dead_axis_and_no_step():
    middle = leak((128, 128))
    with pytest.raises(MeasureError):
        trim_matrix(middle, middle, leak((128, 255)), 127, 127)
    with pytest.raises(MeasureError):
        trim_matrix(middle, leak((255, 128)), leak((128, 255)), 0, 127)


def test_trim_refuses_a_missing_phasor():
    matrix = trim_matrix(leak((128, 128)), leak((255, 128)), leak((128, 255)), 127, 127)
    with pytest.raises(MeasureError):
        trim_offset(matrix, complex("nan"))


def test_trim_codes_round_and_hold_the_range():
    assert trim_codes((128, 128), (3.4, -2.6)) == (131, 125)
    assert trim_codes((250, 3), (20.0, -9.0)) == (255, 0)
