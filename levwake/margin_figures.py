import sys
from pathlib import Path

import numpy as np

from levwake.figures import NS, InputError, Report, add_search_range, check_span, load, run, search_trials, searches
from levwake.waves import crossings, falling, read_waves, rising, sample

WAVE_FILE = "margin_wave.txt"
TRIP_FILE = "margin_trip.txt"
COLUMNS = ["se", "rbl", "ready"] + [f"code{bit}" for bit in range(4)] + ["clk", "q", "twl", "trip", "so", "fire", "early"]
MV = 1e3
READ_PHASES = (("selected_zero", 0), ("selected_one", 1))


def trip_point(sweep, vdd):
    """Bitline level where the sense output passes vdd/2, taken as the mean of the rising and the
    falling ramp so that the inverter's lag cancels. A crossing before the output first falls is
    the output settling from its initial condition and is ignored."""
    sweep.require(["rbl", "sense_out"])
    times, directions = crossings(sweep.time, sweep["sense_out"], vdd / 2)
    falls = times[directions < 0]
    if len(falls) != 1:
        raise ValueError(f"{sweep.path}: output falls through vdd/2 {len(falls)} times, expected once")
    rises = times[(directions > 0) & (times > falls[0])]
    if len(rises) != 1:
        raise ValueError(f"{sweep.path}: output rises through vdd/2 {len(rises)} times after its fall, expected once")
    levels = [sample(sweep.time, sweep["rbl"], t, sweep.path) for t in (falls[0], rises[0])]
    return float(np.mean(levels))


def only_read(schedule, phase):
    reads = schedule.reads(phase)
    if len(reads) != 1:
        raise InputError(f"{schedule.path}: {len(reads)} reads in phase {phase}, expected 1")
    return reads[0]


def bitline_at_sense(wave, schedule, phase, threshold):
    start = only_read(schedule, phase).t_ns * NS
    stop = start + schedule.period_ns * NS
    if sample(wave.time, wave["ready"], start, wave.path) <= threshold:
        raise ValueError(f"READY low at the {phase} read")
    edges = rising(wave.time, wave["se"], threshold)
    edges = edges[(edges >= start) & (edges < stop)]
    if not len(edges):
        raise ValueError(f"no SE rise in the {phase} read")
    return sample(wave.time, wave["rbl"], edges[0], wave.path)


def first_after(times, start, stop, what):
    inside = times[(times >= start) & (times < stop)]
    if not len(inside):
        raise ValueError(f"no {what}")
    return float(inside[0])


def read_cycle(wave, schedule, phase, threshold):
    start = only_read(schedule, phase).t_ns * NS - schedule.period_ns * NS / 4
    clock = first_after(rising(wave.time, wave["clk"], threshold), start, start + schedule.period_ns * NS / 2,
                        f"CLK rise at the {phase} read")
    return clock, clock + schedule.period_ns * NS


def access_time(wave, schedule, phase, level, threshold):
    """CLK to Q of a read whose Q must change; None where Q already held the expected level."""
    clock, stop = read_cycle(wave, schedule, phase, threshold)
    before = sample(wave.time, wave["q"], clock, wave.path) > threshold
    if before == bool(level):
        return None
    edges = rising(wave.time, wave["q"], threshold) if level else falling(wave.time, wave["q"], threshold)
    return first_after(edges, clock, stop, f"Q change in the {phase} read") - clock


def replica_ratio(wave, schedule, threshold):
    """TRIP time over column 0's crossing time, both from TWL, in the selected-zero read."""
    clock, stop = read_cycle(wave, schedule, "selected_zero", threshold)
    twl = first_after(rising(wave.time, wave["twl"], threshold), clock, stop, "TWL rise in the selected_zero read")
    trip = first_after(rising(wave.time, wave["trip"], threshold), twl, stop, "TRIP rise in the selected_zero read")
    column = first_after(rising(wave.time, wave["so"], threshold), twl, stop,
                         "column sense output rise in the selected_zero read")
    return (trip - twl) / (column - twl)


def measure(signoff_dir, schedule, vdd):
    signoff_dir = Path(signoff_dir)
    wave = load(signoff_dir / WAVE_FILE, COLUMNS)
    check_span(wave, schedule)
    sweep = read_waves(signoff_dir / TRIP_FILE)
    threshold = vdd / 2
    report = Report()

    gaps = {}
    try:
        trip = trip_point(sweep, vdd)
    except ValueError as error:
        trip = None
        report.missing("trip_mv", str(error))
    else:
        report.add("trip_mv", trip * MV)

    for phase, name, sign in (("selected_zero", "zero_gap_mv", 1), ("selected_one", "one_gap_mv", -1)):
        try:
            bitline = bitline_at_sense(wave, schedule, phase, threshold)
        except ValueError as error:
            report.missing(name, str(error))
            continue
        if trip is None:
            report.missing(name, "no trip point")
            continue
        gaps[name] = sign * (trip - bitline) * MV
        report.add(name, gaps[name])

    if len(gaps) == 2:
        report.add("margin_mv", min(gaps.values()))
    else:
        report.missing("margin_mv", "a gap is missing")

    wakes = [entry.t_ns for entry in schedule.events if entry.op == "wake_up"]
    if not wakes:
        raise InputError(f"{schedule.path}: no wake_up event")
    _, codes = searches(wave, threshold, wakes[0] * NS)
    for code in codes:
        report.add("code", code)

    # a search that never saw both answers ran out of the delay line's range
    add_search_range(report, [search_trials(wave, threshold, wakes[0] * NS, wave.time[-1])])

    times = []
    for phase, level in READ_PHASES:
        try:
            access = access_time(wave, schedule, phase, level, threshold)
        except ValueError as error:
            report.missing("access_ns", str(error))
            break
        if access is not None:
            times.append(access)
    else:
        if times:
            report.add("access_ns", max(times) / NS)
        else:
            report.missing("access_ns", "Q changed in no read")

    try:
        report.add("replica_ratio", replica_ratio(wave, schedule, threshold))
    except ValueError as error:
        report.missing("replica_ratio", str(error))
    return report


def main(argv=None, environ=None, stdout=None, stderr=None):
    return run("levwake.margin_figures", "margin", measure, argv, environ, stdout, stderr)


if __name__ == "__main__":
    sys.exit(main())
