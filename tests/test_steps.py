"""Compression drive-step search"""

import numpy as np
import pytest

from upmixer import measure, steps

GRID = (-30, -20, -14, -11, -10, -9, -8, -7, -6, -5, -4)


def output_dbm(drive, gain=6.0, knee=-3.0):
    """A smooth compression curve: the gain falls by 10 log10(1 + 10^((P - knee)/10))."""
    return drive + gain - 10 * np.log10(1 + 10 ** ((drive - knee) / 10))


def runner(log, knee=-3.0, offset=0.0):
    def run(wanted):
        log.append(wanted)
        return {mode: {level: (level + offset, output_dbm(level + offset, knee=knee)) for level in levels} for mode, levels in wanted.items()}
    return run


def full_grid(knee=-3.0):
    drives = np.array(GRID, dtype=float)
    return measure.compression_point(drives, output_dbm(drives, knee=knee), small_signal_points=1)


def test_search_matches_the_whole_grid():
    print("search with a good guess")
    log = []
    found = steps.search({0: GRID}, {0: full_grid()[0] + 0.3}, runner(log))[0]
    assert found.compression() == pytest.approx(full_grid())
    ip1db = full_grid()[0]
    assert found.reach == min(level for level in GRID if level >= ip1db + 3)
    assert len(found.steps) == 4
    assert len(log) == 1


@pytest.mark.parametrize("guess", [-29.0, -15.0, -4.5, 10.0])
def test_search_walks_from_a_wrong_guess(guess):
    print(f"search from {guess} dBm")
    found = steps.search({1: GRID}, {1: guess}, runner([]))[1]
    assert found.compression() == pytest.approx(full_grid())
    assert found.within_reach()[-1] == found.reach


def test_modes_search_apart():
    print("two modes with other knees")
    def run(wanted):
        return {mode: {level: (level, output_dbm(level, knee=-6.0 if mode == 0 else -2.0)) for level in levels}
                for mode, levels in wanted.items()}
    found = steps.search({0: GRID, 1: GRID}, {0: -8.0, 1: -12.0}, run)
    assert found[0].compression() == pytest.approx(full_grid(-6.0))
    assert found[1].compression() == pytest.approx(full_grid(-2.0))
    assert found[0].compression()[0] < found[1].compression()[0]


def test_short_grid_fails():
    print("grid that stops before iP1dB + 3 dB")
    with pytest.raises(measure.MeasureError, match="short of iP1dB"):
        steps.search({0: GRID[:-3]}, {0: -11.5}, runner([]))


def test_no_compression_fails():
    print("grid that never compresses")
    with pytest.raises(measure.MeasureError, match="no 1 dB compression"):
        steps.search({0: GRID}, {0: -11.5}, runner([], knee=20.0))


def test_drive_off_its_step_fails():
    print("drive measured far from its step")
    with pytest.raises(measure.MeasureError, match="measured"):
        steps.search({0: GRID}, {0: -11.5}, runner([], offset=0.5))


def test_reach_before_search_fails():
    print("reach asked before the search")
    with pytest.raises(measure.MeasureError, match="has not reached"):
        steps.StepSearch(GRID, -11.5).within_reach()


def test_guess_follows_the_corner(monkeypatch):
    print("first guesses by corner")
    guesses = {"tt": {0: -10.0}, "slow": {0: -12.0}}
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    assert steps.guess(guesses) == {0: -12.0}
    monkeypatch.setenv("SIGNOFF_CORNER", "cold_high")
    assert steps.guess(guesses) == {0: -10.0}
