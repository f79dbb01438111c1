"""Compression drive steps"""

import os

import numpy as np

from .measure import MeasureError, compression_point

# how far a measured drive may sit from its step's nominal level
DRIVE_TOLERANCE_DB = 0.1


class StepSearch:
    """The steps of a drive grid that a compression point and its V_CE need.

    The compression point is read against the grid's lowest step and between the two
    neighbouring grid steps where the gain first falls 1 dB, and the largest V_CE up to
    the first step at or past iP1dB + 3 dB. Since compression and V_CE grow with drive,
    only those four steps decide the figures, so the search runs them and walks the
    grid only where a guess was wrong. `steps` maps a level to its (drive, output)."""

    def __init__(self, grid, guess_dbm):
        self.grid = tuple(sorted(grid))
        if len(self.grid) < 3 or len(set(self.grid)) != len(self.grid):
            raise MeasureError(f"a drive grid needs three distinct levels or more, got {grid}")
        self.steps = {}

        # first guess: the step past 1 dB just above the guessed iP1dB
        self.upper = int(np.clip(np.searchsorted(self.grid, guess_dbm, side="right"), 2, len(self.grid) - 1))
        self.reach = None
        self.guess = guess_dbm

    def add(self, level, drive, output):
        if level not in self.grid:
            raise MeasureError(f"{level} dBm is not a step of the grid {self.grid}")
        if abs(drive - level) > DRIVE_TOLERANCE_DB:
            raise MeasureError(f"the {level} dBm step measured {drive:.3f} dBm of drive")
        self.steps[level] = (drive, output)

    def drop(self, level):
        small = self.steps[self.grid[0]]
        drive, output = self.steps[level]
        return (small[1] - small[0]) - (output - drive)

    def wanted(self):
        """Levels still to run; empty once the figures are decided."""
        first = [self.grid[0], self.grid[self.upper - 1], self.grid[self.upper]]
        missing = [level for level in first if level not in self.steps]
        if missing:
            return sorted(set(missing + [self.reach_guess()]) - set(self.steps))

        # walk the bracket up or down the grid
        if self.drop(self.grid[self.upper]) < 1.0:
            if self.upper == len(self.grid) - 1:
                raise MeasureError(f"no 1 dB compression up to {self.grid[-1]} dBm drive")
            self.upper += 1
            return self.wanted()
        if self.drop(self.grid[self.upper - 1]) >= 1.0:
            if self.upper == 1:
                raise MeasureError("gain at the lowest drive is already 1 dB below small signal")
            self.upper -= 1
            return self.wanted()

        # the first step at or past iP1dB + 3 dB
        target = self.compression()[0] + 3
        index = int(np.searchsorted(self.grid, target - DRIVE_TOLERANCE_DB))
        while True:
            if index >= len(self.grid):
                raise MeasureError(f"the sweep stops at {self.grid[-1]} dBm, short of iP1dB + 3 dB ({target:.2f} dBm)")
            level = self.grid[index]
            if level not in self.steps:
                return [level]
            if self.steps[level][0] >= target - 1e-9:
                self.reach = level
                return []
            index += 1

    def reach_guess(self):
        """The step that the guessed iP1dB + 3 dB would take, or the top of the grid."""
        index = min(int(np.searchsorted(self.grid, self.guess + 3 - DRIVE_TOLERANCE_DB)), len(self.grid) - 1)
        return self.grid[index]

    def compression(self):
        """iP1dB and OP1dB from the lowest step and the bracket."""
        levels = [self.grid[0], self.grid[self.upper - 1], self.grid[self.upper]]
        if levels[0] == levels[1]:
            levels = levels[1:]
        drives = np.array([self.steps[level][0] for level in levels])
        outputs = np.array([self.steps[level][1] for level in levels])
        return compression_point(drives, outputs, small_signal_points=1)

    def within_reach(self):
        """The levels run up to the reach step, in order."""
        if self.reach is None:
            raise MeasureError("the search has not reached iP1dB + 3 dB yet")
        return [level for level in sorted(self.steps) if level <= self.reach]


def guess(guesses, default="tt"):
    """The first guesses of this run's corner, or the default corner's at a crossing."""
    corner = os.environ.get("SIGNOFF_CORNER", default)
    print(f"step search from the input P1dB of {corner if corner in guesses else default}")
    return guesses.get(corner, guesses[default])


def search(grids, guesses, run):
    """Search every mode's grid; run({mode: levels}) runs a round side by side and returns
    {mode: {level: (drive, output)}}. A round at most for each step of the largest grid."""
    searches = {mode: StepSearch(grid, guesses[mode]) for mode, grid in grids.items()}
    for _ in range(max(len(grid) for grid in grids.values())):
        wanted = {mode: found.wanted() for mode, found in searches.items()}
        wanted = {mode: levels for mode, levels in wanted.items() if levels}
        if not wanted:
            return searches
        for mode, results in run(wanted).items():
            for level, (drive, output) in results.items():
                searches[mode].add(level, drive, output)
    raise MeasureError("the drive-step search did not settle within one round a grid step")
