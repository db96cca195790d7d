import os
import re
import subprocess
import sys
from functools import partial
from pathlib import Path

from levwake.figures import (NS, InputError, Report, add_search_range, check_span, load, run, search_trials, searches,
                             vdd_from)
from levwake.schedule import ROOT
from levwake.waves import crossings, falling, read_waves, rising, sample

WAVE_FILE = "margin_wave.txt"
TRIP_FILE = "margin_trip.txt"
RUN_DECK = "run.sp"
# the sweep spans the trip points of every corner, 0.40 to 0.58 of vdd, with room
SWEEP_SHARES = (0.25, 0.8)
SEED_OFFSET = 1000
COLUMNS = (["se", "rbl", "ready"] + [f"code{bit}" for bit in range(4)]
           + ["clk", "q", "twl", "trip", "so", "fire", "early", "rblr"])
MV = 1e3
PERCENT = 1e2
READ_PHASES = (("selected_zero", 0), ("selected_one", 1))


def trip_point(sweep, vdd):
    """Input voltage where the transfer curve's output passes vdd/2."""
    times, _ = crossings(sweep.scale, sweep.data[:, 1], vdd / 2)
    if len(times) != 1:
        raise ValueError(f"{sweep.path}: output crosses vdd/2 {len(times)} times, expected once")
    return float(times[0])


def run_header(deck):
    """Models, options, temperature and supply of a run, the lines of its deck before the cells."""
    deck = Path(deck)
    if not deck.is_file():
        raise InputError(f"{deck}: no run deck to take the models from")
    lines = deck.read_text().splitlines()[1:]
    ends = [index for index, line in enumerate(lines) if line.split()[:2] == [".include", "cells.spice"]]
    if not ends:
        raise InputError(f"{deck}: no '.include cells.spice' line ends the models")
    header = [reseed(line) for line in lines[:ends[0]]]
    if not any(line.split()[:1] == [".temp"] for line in header):
        raise InputError(f"{deck}: no .temp line before the cells")
    if not any(line.replace(" ", "").startswith(".paramvdd=") for line in header):
        raise InputError(f"{deck}: no vdd parameter before the cells")
    return header


def reseed(line):
    """A seed of its own for the inverter alone. With the run's seed its devices would take the
    first draws that some device of the slice took, and the two samples would be correlated."""
    match = re.match(r"(\.option.*\bseed=)(\d+)(.*)", line, re.IGNORECASE)
    if not match:
        return line
    return f"{match.group(1)}{int(match.group(2)) + SEED_OFFSET}{match.group(3)}"


def trip_deck(header, vdd):
    low, high = SWEEP_SHARES
    return "\n".join(["* levwake margin: sense inverter alone, trip point"] + header + [
        f".include {ROOT / 'netlist' / 'levwake_sense.sp'}",
        "vvdd vdd 0 {vdd}",
        "vin rbl 0 0",
        "* precharge off",
        "xsense rbl vdd so vdd 0 levwake_sense",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"dc vin {low * vdd:.4f} {high * vdd:.4f} 1m",
        f"wrdata {TRIP_FILE} v(so)",
        ".endc",
        ".end",
    ]) + "\n"


def sweep_trip(signoff_dir, vdd):
    """The DC sweep of the sense inverter alone, on this run's models, temperature, supply and
    mismatch switch. Returns the sweep's file."""
    signoff_dir = Path(signoff_dir).resolve()
    folder = signoff_dir / "trip"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "trip.sp"
    deck.write_text(trip_deck(run_header(signoff_dir / RUN_DECK), vdd))
    trip = folder / TRIP_FILE
    trip.unlink(missing_ok=True)
    log = folder / "trip.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|aborted", text, re.MULTILINE | re.IGNORECASE):
        raise InputError(f"{deck}: ngspice failed (exit {result.returncode}), see {log}")
    return trip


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


class WrongRead(Exception):
    pass


def access_time(wave, schedule, phase, level, threshold):
    """CLK to Q of a read whose Q must change; None where Q already held the expected level."""
    clock, stop = read_cycle(wave, schedule, phase, threshold)
    before = sample(wave.time, wave["q"], clock, wave.path) > threshold
    if before == bool(level):
        return None
    edges = rising(wave.time, wave["q"], threshold) if level else falling(wave.time, wave["q"], threshold)
    inside = edges[(edges >= clock) & (edges < stop)]
    if not len(inside):
        raise WrongRead(f"Q still {int(before)} at the end of the {phase} read")
    return float(inside[0]) - clock


def fire_cycles(wave, threshold, start, stop):
    """TWL rises between start and stop that came while FIRE was high."""
    rises = rising(wave.time, wave["twl"], threshold)
    rises = rises[(rises > start) & (rises < stop)]
    return [float(t) for t in rises if sample(wave.time, wave["fire"], t, wave.path) > threshold]


def replica_ratio(wave, schedule, threshold, wake):
    """TRIP time in the search's last fire cycle over column 0's sense-output time in the
    selected-zero read, each from its own cycle's TWL rise."""
    period = schedule.period_ns * NS
    ready = rising(wave.time, wave["ready"], threshold)
    ready = ready[ready > wake]
    if not len(ready):
        raise ValueError("READY never rose after the wake")
    cycles = fire_cycles(wave, threshold, wake, ready[0])
    if not cycles:
        raise ValueError("no fire cycle before READY rose")
    fire_twl = cycles[-1]
    trip = first_after(rising(wave.time, wave["trip"], threshold), fire_twl, fire_twl + period,
                       "TRIP rise in the search's last fire cycle")

    clock, stop = read_cycle(wave, schedule, "selected_zero", threshold)
    twl = first_after(rising(wave.time, wave["twl"], threshold), clock, stop, "TWL rise in the selected_zero read")
    column = first_after(rising(wave.time, wave["so"], threshold), twl, stop,
                         "column sense output rise in the selected_zero read")
    return (trip - fire_twl) / (column - twl)


def rblr_read_droop(wave, schedule, vdd, threshold):
    """How far rblr fell below vdd in the two read cycles, in percent of vdd."""
    lowest = vdd
    for phase, _ in READ_PHASES:
        clock, stop = read_cycle(wave, schedule, phase, threshold)
        inside = wave["rblr"][(wave.time >= clock) & (wave.time <= stop)]
        ends = [sample(wave.time, wave["rblr"], t, wave.path) for t in (clock, stop)]
        lowest = min(lowest, inside.min(initial=min(ends)))
    return (vdd - lowest) / vdd * PERCENT


def measure(signoff_dir, schedule, vdd, trip_file):
    signoff_dir = Path(signoff_dir)
    wave = load(signoff_dir / WAVE_FILE, COLUMNS)
    check_span(wave, schedule)
    sweep = read_waves(trip_file)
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

    # a wrong read is a result, judged by reads_wrong; its access time does not exist
    times = []
    wrong = 0
    for phase, level in READ_PHASES:
        try:
            access = access_time(wave, schedule, phase, level, threshold)
        except WrongRead as error:
            wrong += 1
            report.notes.append(str(error))
            continue
        except ValueError as error:
            report.missing("access_ns", str(error))
            break
        if access is not None:
            times.append(access)
    else:
        report.add("reads_wrong", wrong)
        if wrong:
            report.notes.append(f"access_ns not printed: {wrong} of {len(READ_PHASES)} reads wrong")
        elif times:
            report.add("access_ns", max(times) / NS)
        else:
            report.missing("access_ns", "Q changed in no read")

    try:
        report.add("replica_ratio", replica_ratio(wave, schedule, threshold, wakes[0] * NS))
    except ValueError as error:
        report.missing("replica_ratio", str(error))

    try:
        report.add("rblr_read_droop_pct", rblr_read_droop(wave, schedule, vdd, threshold))
    except ValueError as error:
        report.missing("rblr_read_droop_pct", str(error))
    return report


def main(argv=None, environ=None, stdout=None, stderr=None):
    """The trip point's DC deck runs first in the run's folder, unless --trip names a sweep."""
    argv = list(sys.argv[1:] if argv is None else argv)
    environ = os.environ if environ is None else environ
    stderr = stderr or sys.stderr
    try:
        if "--trip" in argv:
            position = argv.index("--trip")
            trip_file = Path(argv[position + 1])
            del argv[position:position + 2]
        else:
            folders = [word for word in argv if not word.startswith("-")]
            trip_file = sweep_trip(folders[0], vdd_from(environ))
    except (InputError, IndexError, OSError) as error:
        print(f"levwake.margin_figures: error: trip point: {error}", file=stderr)
        return 1
    return run("levwake.margin_figures", "margin", partial(measure, trip_file=trip_file), argv, environ, stdout,
               stderr)


if __name__ == "__main__":
    sys.exit(main())
