import sys
from pathlib import Path

from levwake.figures import NS, InputError, Report, check_span, load, run, searches
from levwake.waves import crossings, read_waves, rising, sample

WAVE_FILE = "margin_wave.txt"
TRIP_FILE = "margin_trip.txt"
COLUMNS = ["se", "rbl", "ready"] + [f"code{bit}" for bit in range(4)]
MV = 1e3


def trip_point(sweep, vdd):
    """Input voltage where the transfer curve's output passes vdd/2."""
    times, _ = crossings(sweep.scale, sweep.data[:, 1], vdd / 2)
    if len(times) != 1:
        raise ValueError(f"{sweep.path}: output crosses vdd/2 {len(times)} times, expected once")
    return float(times[0])


def bitline_at_sense(wave, schedule, phase, threshold):
    reads = schedule.reads(phase)
    if len(reads) != 1:
        raise InputError(f"{schedule.path}: {len(reads)} reads in phase {phase}, expected 1")
    start = reads[0].t_ns * NS
    stop = start + schedule.period_ns * NS
    if sample(wave.time, wave["ready"], start, wave.path) <= threshold:
        raise ValueError(f"READY low at the {phase} read")
    edges = rising(wave.time, wave["se"], threshold)
    edges = edges[(edges >= start) & (edges < stop)]
    if not len(edges):
        raise ValueError(f"no SE rise in the {phase} read")
    return sample(wave.time, wave["rbl"], edges[0], wave.path)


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
    return report


def main(argv=None, environ=None, stdout=None, stderr=None):
    return run("levwake.margin_figures", "margin", measure, argv, environ, stdout, stderr)


if __name__ == "__main__":
    sys.exit(main())
