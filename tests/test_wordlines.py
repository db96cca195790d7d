import numpy as np
import pytest

from levwake.waves import WaveError
from levwake.wordlines import highest_runt, low_phases, rwl_lags

VDD = 1.62
NS = 1e-9


def trace(points, step_ns=0.01, end_ns=80.0):
    """Piecewise-linear trace through (t_ns, volts) points, sampled on a fine grid."""
    grid = np.arange(0.0, end_ns + step_ns / 2, step_ns)
    times, levels = zip(*points)
    return grid * NS, np.interp(grid, times, levels)


def clock():
    # rises at 10, 30, 50 and 70 ns; falls at 20, 40 and 60 ns
    points = [(0, 0)]
    for rise in (10, 30, 50, 70):
        points += [(rise - 0.05, 0), (rise + 0.05, VDD), (rise + 9.95, VDD), (rise + 10.05, 0)]
    return trace([point for point in points if point[0] <= 80] + [(80, VDD)])


def wordline(pulses, runts=()):
    """High from rise + 0.5 ns to fall + 0.6 ns for each pulse; a runt is (t_ns, height)."""
    points = [(0, 0)]
    for rise in pulses:
        points += [(rise + 0.5, 0), (rise + 0.7, VDD), (rise + 10.5, VDD), (rise + 10.9, 0)]
    for t_ns, height in runts:
        points += [(t_ns - 0.3, 0), (t_ns, height), (t_ns + 0.3, 0)]
    return np.interp(clock()[0] / NS, *zip(*sorted(points)))


def test_low_phases():
    time, clk = clock()
    phases = low_phases(time, clk, VDD)
    assert [(round(fall / NS, 3), round(rise / NS, 3)) for fall, rise in phases] == [
        (20.0, 30.0), (40.0, 50.0), (60.0, 70.0), (80.0, 80.0)
    ][: len(phases)]
    assert len(phases) == 3


def test_ordinary_fall_is_no_runt():
    time, clk = clock()
    runt = highest_runt(time, clk, {"rwl3": wordline([10, 50])}, VDD)
    assert runt.level < 0.01 * VDD


def test_quiet_lines_give_zero():
    time, clk = clock()
    runt = highest_runt(time, clk, {"rwl0": np.zeros_like(time), "wwl0": np.zeros_like(time)}, VDD)
    assert runt.level == 0.0


def test_runt_of_known_height():
    time, clk = clock()
    lines = {"rwl3": wordline([10, 50]), "wwl7": wordline([30], runts=[(45.0, 0.4)])}
    runt = highest_runt(time, clk, lines, VDD)
    assert runt.line == "wwl7"
    assert runt.t == pytest.approx(45.0 * NS, abs=0.02 * NS)
    assert runt.level == pytest.approx(0.4, abs=1e-3)


def test_slow_fall_with_a_bump_below_ten_percent():
    time, clk = clock()
    line = wordline([10], runts=[(21.8, 0.1)])
    runt = highest_runt(time, clk, {"rwl5": line}, VDD)
    assert runt.level == pytest.approx(0.1, abs=2e-3)


def test_runt_right_after_the_fall():
    time, clk = clock()
    runt = highest_runt(time, clk, {"twl": wordline([10], runts=[(22.0, 0.7)])}, VDD)
    assert runt.line == "twl" and runt.level == pytest.approx(0.7, abs=1e-3)


def test_runt_in_the_high_phase_does_not_count():
    time, clk = clock()
    runt = highest_runt(time, clk, {"rwl1": wordline([], runts=[(35.0, 0.9)])}, VDD)
    assert runt.level == 0.0


def test_line_left_high_through_the_low_phase():
    time, clk = clock()
    stuck = wordline([10])
    stuck[(time > 19 * NS) & (time < 35 * NS)] = VDD
    runt = highest_runt(time, clk, {"rwl2": stuck}, VDD)
    assert runt.level == pytest.approx(VDD)


def test_no_clock_fall():
    time, _ = clock()
    with pytest.raises(WaveError, match="no falling clock edge"):
        highest_runt(time, np.zeros_like(time), {"rwl0": np.zeros_like(time)}, VDD)


def test_lags():
    time, _ = clock()
    twl = wordline([10, 30])
    shifted = np.interp(time, time + 0.12 * NS, wordline([10]))
    late = np.interp(time, time + 0.3 * NS, wordline([30]))
    lags = rwl_lags(time, twl, {4: shifted, 9: late}, [(0, 4, 10 * NS, 30 * NS), (1, 9, 30 * NS, 50 * NS)], VDD)
    assert [lag.row for lag in lags] == [4, 9]
    assert lags[0].lag == pytest.approx(0.12 * NS, abs=1e-13)
    assert lags[1].lag == pytest.approx(0.3 * NS, abs=1e-13)


def test_lag_without_rwl_rise():
    time, _ = clock()
    with pytest.raises(WaveError, match="no RWL4 rise"):
        rwl_lags(time, wordline([10]), {4: np.zeros_like(time)}, [(0, 4, 10 * NS, 30 * NS)], VDD)
    with pytest.raises(WaveError, match="no TWL rise"):
        rwl_lags(time, np.zeros_like(time), {4: wordline([10])}, [(0, 4, 10 * NS, 30 * NS)], VDD)
