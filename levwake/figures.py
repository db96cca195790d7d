import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from levwake.schedule import ScheduleError, default_path, read_schedule
from levwake.waves import WaveError, falling, read_waves, rising, sample

NS = 1e-9
EDGE_TOLERANCE_NS = 3.0
CODE_BITS = 4
MAX_NOTES = 40


class InputError(Exception):
    pass


class Report:
    def __init__(self):
        self.figures = []
        self.unmeasured = []
        self.notes = []

    def add(self, name, value):
        self.figures.append((name, value))

    def missing(self, name, reason):
        self.unmeasured.append(f"{name} not measured: {reason}")


def vdd_from(environ):
    text = environ.get("SIGNOFF_VDD")
    if text is None:
        raise InputError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise InputError(f"SIGNOFF_VDD is not a number: '{text}'") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise InputError(f"SIGNOFF_VDD must be positive, got '{text}'")
    return vdd


def check_span(wave, schedule):
    time = wave.time
    if time[0] > 0:
        raise InputError(f"{wave.path}: data start at {time[0]!r} s, not at 0")
    end = schedule.duration_ns * NS
    if time[-1] < end * (1 - 1e-9):
        raise InputError(
            f"{wave.path}: data end at {time[-1] / NS:.3f} ns, before the schedule's "
            f"{schedule.duration_ns:.3f} ns (run cut short or .tran too short)"
        )


def match_edges(measured, expected_ns, what, path):
    expected = np.asarray(expected_ns, dtype=float) * NS
    if len(measured) != len(expected):
        raise InputError(f"{path}: {len(measured)} {what} in the data, {len(expected)} in the schedule")
    if len(expected):
        worst = int(np.argmax(np.abs(measured - expected)))
        if abs(measured[worst] - expected[worst]) > EDGE_TOLERANCE_NS * NS:
            raise InputError(
                f"{path}: {what} number {worst + 1} at {measured[worst] / NS:.3f} ns, "
                f"schedule says {expected[worst] / NS:.3f} ns"
            )


def code_at(wave, t, threshold):
    return sum(
        int(sample(wave.time, wave[f"code{bit}"], t, wave.path) > threshold) << bit
        for bit in range(CODE_BITS)
    )


def searches(wave, threshold, after):
    """READY rising crossings later than after (the first wake) and the code that the next rising
    CLK edge sees. CODE takes its guard step on the edge that raises READY, so it is still moving at
    READY's crossing."""
    times = rising(wave.time, wave["ready"], threshold)
    times = times[times > after]
    clock = rising(wave.time, wave["clk"], threshold)
    codes = []
    for t in times:
        later = clock[clock > t]
        if not len(later):
            raise WaveError(f"{wave.path}: no rising CLK edge after READY rose at {t / NS:.3f} ns")
        codes.append(code_at(wave, later[0], threshold))
    return times, codes


def fire_cycles(wave, threshold, start, stop):
    """(rising, falling) CLK edges of every fire cycle between start and stop: a high phase that
    begins with FIRE high. The falling edge samples the arbiter's decision."""
    rises = rising(wave.time, wave["clk"], threshold)
    falls = falling(wave.time, wave["clk"], threshold)
    cycles = []
    for rise in rises[(rises > start) & (rises < stop)]:
        if sample(wave.time, wave["fire"], rise, wave.path) <= threshold:
            continue
        later = falls[falls > rise]
        if len(later) and later[0] < stop:
            cycles.append((float(rise), float(later[0])))
    return cycles


def search_trials(wave, threshold, start, stop):
    """The arbiter's decision at the end of every fire cycle between start and stop, 1 for an
    early SE, taken at the falling CLK edge that samples it."""
    return [int(sample(wave.time, wave["early"], fall, wave.path) > threshold)
            for _, fall in fire_cycles(wave, threshold, start, stop)]


def add_search_range(report, searches_trials):
    """search_in_range is 1 only if every search saw an early and a late trial among its bit trials."""
    for trials in searches_trials:
        if len(trials) < CODE_BITS:
            report.missing("search_in_range", f"a search with {len(trials)} FIRE pulses, expected at least {CODE_BITS}")
            return
    if not searches_trials:
        report.missing("search_in_range", "no search")
        return
    # the extra trial at code 0, after four early ones, only probes below the line's range
    bit_trials = [trials[:CODE_BITS] for trials in searches_trials]
    report.add("search_in_range", int(all(0 in trials and 1 in trials for trials in bit_trials)))


def format_value(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.4f}"


def run(prog, bench, measure, argv=None, environ=None, stdout=None, stderr=None):
    stdout = stdout or sys.stdout
    stderr = stderr or sys.stderr
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("signoff_dir", type=Path)
    parser.add_argument("--schedule", type=Path, default=default_path(bench))
    arguments = parser.parse_args(argv)

    try:
        vdd = vdd_from(environ)
        schedule = read_schedule(arguments.schedule)
        report = measure(arguments.signoff_dir, schedule, vdd)
    except (WaveError, ScheduleError, InputError) as error:
        print(f"{prog}: error: {error}", file=stderr)
        print(f"{prog}: no figures printed", file=stderr)
        return 1

    for line in report.notes[:MAX_NOTES]:
        print(f"{prog}: note: {line}", file=stderr)
    if len(report.notes) > MAX_NOTES:
        print(f"{prog}: note: {len(report.notes) - MAX_NOTES} more notes left out", file=stderr)
    for name, value in report.figures:
        print(f"{name} = {format_value(value)}", file=stdout)
    for line in report.unmeasured:
        print(f"{prog}: error: {line}", file=stderr)
    return 1 if report.unmeasured else 0


def load(path, columns, scale="time"):
    wave = read_waves(path, scale=scale)
    wave.require(columns)
    return wave
