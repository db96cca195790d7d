from dataclasses import dataclass

import numpy as np

from levwake.waves import WaveError, crossings, rising

LOW_FRACTION = 0.1


@dataclass(frozen=True)
class Runt:
    line: str
    t: float
    level: float


@dataclass(frozen=True)
class Lag:
    cycle: int
    row: int
    twl: float
    rwl: float

    @property
    def lag(self):
        return self.rwl - self.twl


def low_phases(time, clock, vdd):
    """(fall, next rise) of every low phase of the clock that starts inside the data."""
    times, directions = crossings(time, clock, vdd / 2)
    falls = times[directions < 0]
    rises = times[directions > 0]
    phases = []
    for fall in falls:
        later = rises[rises > fall]
        phases.append((fall, later[0] if len(later) else time[-1]))
    return phases


def highest_runt(time, clock, lines, vdd):
    """Highest level any line reaches in a low phase after it first fell below 10% of vdd there.

    A line that never gets below 10% in a low phase counts at its highest level in that phase: it is
    a wordline left open while the bitlines precharge.
    """
    worst = Runt("", float("nan"), 0.0)
    floor = LOW_FRACTION * vdd
    phases = low_phases(time, clock, vdd)
    if not phases:
        raise WaveError("no falling clock edge in the data, no low phase to search")
    for name, values in lines.items():
        for fall, rise in phases:
            first, last = np.searchsorted(time, [fall, rise], side="right")
            if first >= last:
                continue
            below = np.nonzero(values[first:last] < floor)[0]
            if len(below):
                # the rest of the ordinary fall is no runt, so start where the line first turns up
                first += below[0]
                turns = np.nonzero(np.diff(values[first:last]) > 0)[0]
                first = first + turns[0] if len(turns) else last - 1
            peak = first + int(np.argmax(values[first:last]))
            if values[peak] > worst.level:
                worst = Runt(name, float(time[peak]), float(values[peak]))
    return worst


def rwl_lags(time, twl, rwls, reads, vdd):
    """TWL to selected RWL delay at 50% of vdd, one Lag for each (cycle, row, start, stop) read."""
    twl_rises = rising(time, twl, vdd / 2)
    lags = []
    for cycle, row, start, stop in reads:
        twl_inside = twl_rises[(twl_rises >= start) & (twl_rises < stop)]
        rwl_rises = rising(time, rwls[row], vdd / 2)
        rwl_inside = rwl_rises[(rwl_rises >= start) & (rwl_rises < stop)]
        if not len(twl_inside):
            raise WaveError(f"no TWL rise in the read of row {row} in cycle {cycle}")
        if not len(rwl_inside):
            raise WaveError(f"no RWL{row} rise in its read in cycle {cycle}")
        lags.append(Lag(cycle, row, float(twl_inside[0]), float(rwl_inside[0])))
    return lags
