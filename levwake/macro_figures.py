import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from levwake.figures import (NS, InputError, Report, add_search_range, check_span, load, match_edges, run,
                             search_trials, searches)
from levwake.schedule import WORD_BITS
from levwake.waves import crossings, rising, sample, window_max

WAVE_FILE = "macro_wave.txt"
COLUMNS = (
    ["clk", "wake", "ready", "fault", "cal"]
    + [f"code{bit}" for bit in range(4)]
    + ["se", "fire", "early"]
    + [f"q{bit}" for bit in range(WORD_BITS)]
)
SE_SETTLE_NS = 1.0
SAMPLE_GUARD_NS = 0.1

# reads that the macro may refuse because calibration is still running
OPTIONAL_READ_PHASES = {"wake2_read"}


@dataclass
class Read:
    cycle: int
    start: float
    stop: float
    correct: int = 0
    errors: int = 0
    change_times: list = field(default_factory=list)
    changes_right: bool = True
    se_delay: float | None = None


class MacroWave:
    def __init__(self, wave, schedule, vdd):
        self.wave = wave
        self.schedule = schedule
        self.threshold = vdd / 2
        self.time = wave.time
        self.notes = []

        # edges against the schedule
        self.cycles = schedule.cycles
        self.clock = rising(self.time, wave["clk"], self.threshold)
        match_edges(self.clock, [entry.t_ns for entry in self.cycles], "CLK rising edges", wave.path)
        self.wake_events = [entry for entry in schedule.events if entry.op in ("wake_up", "wake_down")]
        self.wake_times, directions = crossings(self.time, wave["wake"], self.threshold)
        match_edges(self.wake_times, [entry.t_ns for entry in self.wake_events], "WAKE edges", wave.path)
        for entry, direction in zip(self.wake_events, directions):
            if direction != (1 if entry.op == "wake_up" else -1):
                raise InputError(f"{wave.path}: WAKE moves the wrong way at {entry.t_ns:.3f} ns")
        self.wake_falls = self.wake_times[directions < 0]
        self.wake_rises = self.wake_times[directions > 0]
        if not len(self.wake_rises):
            raise InputError(f"{wave.path}: WAKE never rises")
        self.first_wake = self.wake_rises[0]

        self.q_crossings = [crossings(self.time, wave[f"q{bit}"], self.threshold) for bit in range(WORD_BITS)]
        self.se_rises = rising(self.time, wave["se"], self.threshold)

    def high(self, name, t):
        return sample(self.time, self.wave[name], t, self.wave.path) > self.threshold

    def window(self, index):
        start = self.clock[index]
        stop = start + self.schedule.period_ns * NS
        if index + 1 < len(self.cycles):
            stop = min(stop, self.clock[index + 1])
        return start, stop

    def reads(self):
        """Judged reads in order, and the bits of required reads that READY refused."""
        judged = []
        refused = 0
        for index, entry in enumerate(self.cycles):
            if entry.op != "read":
                continue
            start, stop = self.window(index)
            if self.high("ready", start):
                judged.append(self.judge(entry, start, stop, known=bool(judged)))
            elif entry.phase not in OPTIONAL_READ_PHASES:
                refused += WORD_BITS
                self.notes.append(f"{self.where(entry)}: READY low, all bits counted wrong")
        return judged, refused

    def where(self, entry):
        return f"read of row {entry.address} in cycle {entry.cycle} ({entry.phase})"

    def judge(self, entry, start, stop, known):
        read = Read(entry.cycle, start, stop)
        previous = [self.high(f"q{bit}", start) for bit in range(WORD_BITS)] if known else None

        edges = self.se_rises[(self.se_rises >= start) & (self.se_rises < stop)]
        early = edges[0] + SE_SETTLE_NS * NS if len(edges) else None
        late = stop - SAMPLE_GUARD_NS * NS
        if early is None or early >= late:
            read.errors = WORD_BITS
            read.changes_right = False
            self.notes.append(f"{self.where(entry)}: no SE rise in time, all bits counted wrong")
            return read
        read.se_delay = edges[0] - start
        fault = window_max(self.time, self.wave["fault"], start, stop) > self.threshold
        if fault:
            self.notes.append(f"{self.where(entry)}: FAULT high, all bits counted wrong")

        for bit in range(WORD_BITS):
            expected = (entry.data >> bit) & 1
            times, directions = self.q_crossings[bit]
            inside = (times >= start) & (times < stop)
            moves = times[inside]
            toward = directions[inside] == (1 if expected else -1)
            changing = previous is not None and previous[bit] != expected

            held = self.high(f"q{bit}", early) == expected and self.high(f"q{bit}", late) == expected
            if previous is None:
                moved_right = len(moves) == 0 or (len(moves) == 1 and toward[0])
            elif changing:
                moved_right = len(moves) == 1 and toward[0]
            else:
                moved_right = len(moves) == 0

            if held and moved_right and not fault:
                read.correct += 1
                if changing:
                    read.change_times.append(moves[0])
                continue
            read.errors += 1
            if changing:
                read.changes_right = False
            if not fault:
                self.notes.append(f"{self.where(entry)}: q{bit} wrong (expected {expected}, {len(moves)} crossings)")
        return read

    def stray_moves(self, judged):
        """Q crossings outside judged reads, once the first read has made Q known."""
        if not judged:
            return 0
        starts = np.array([read.start for read in judged])
        stops = np.array([read.stop for read in judged])
        count = 0
        for bit, (times, _) in enumerate(self.q_crossings):
            later = times[times >= starts[0]]
            slot = np.searchsorted(starts, later, side="right") - 1
            for t in later[later >= stops[slot]]:
                count += 1
                self.notes.append(f"q{bit} moved at {t / NS:.3f} ns outside a judged read")
        return count

    def read_at_once_wake(self):
        """Measured rise of the one WAKE whose next clock cycle is already a read."""
        found = []
        pending = None
        for entry in self.schedule.entries:
            if entry.op == "wake_up":
                pending = entry
            elif entry.is_cycle and pending is not None:
                if entry.op == "read":
                    found.append(pending)
                pending = None
        if len(found) != 1:
            raise InputError(f"{self.schedule.path}: {len(found)} wakes followed at once by reads, expected 1")
        return self.wake_times[self.wake_events.index(found[0])]


def count_bits(macro, report):
    """Adds bits_correct and bit_errors and returns the judged reads."""
    judged, refused = macro.reads()
    stray = macro.stray_moves(judged)
    report.add("bits_correct", sum(read.correct for read in judged))
    report.add("bit_errors", sum(read.errors for read in judged) + refused + stray)
    return judged


def measure(signoff_dir, schedule, vdd):
    wave = load(Path(signoff_dir) / WAVE_FILE, COLUMNS)
    check_span(wave, schedule)
    macro = MacroWave(wave, schedule, vdd)
    wake = macro.read_at_once_wake()
    report = Report()
    report.notes = macro.notes
    judged = count_bits(macro, report)

    access = [t - read.start for read in judged for t in read.change_times]
    if access:
        report.add("access_ns", max(access) / NS)
    else:
        report.missing("access_ns", "no judged read moved a bit from a known value")

    after = [read for read in judged if read.start > wake]
    if not after:
        report.missing("wake_to_read_ns", "no judged read after the second wake")
    elif not after[0].changes_right:
        report.missing("wake_to_read_ns", f"the first judged read after the second wake (cycle {after[0].cycle}) is wrong")
    elif not after[0].change_times:
        report.missing("wake_to_read_ns", f"the first judged read after the second wake (cycle {after[0].cycle}) moves no bit")
    else:
        report.add("wake_to_read_ns", (max(after[0].change_times) - wake) / NS)

    # a READY that is high before the first wake is no search
    ready_rises, codes = searches(wave, macro.threshold, macro.first_wake)
    for code in codes:
        report.add("code", code)
    report.add("searches", len(ready_rises))
    trials = [search_trials(wave, macro.threshold, macro.wake_rises[macro.wake_rises < ready][-1], ready)
              for ready in ready_rises]
    add_search_range(report, trials)

    aborts = [t for t in macro.wake_falls if macro.high("cal", t)]
    report.add("aborted", len(aborts))
    for t in aborts:
        report.add("se_at_abort", int(macro.high("se", t)))

    fault = window_max(macro.time, wave["fault"], macro.first_wake, macro.time[-1])
    report.add("fault", int(fault > macro.threshold))

    delays = [read.se_delay for read in judged if read.se_delay is not None]
    if delays:
        report.add("se_ns", float(np.mean(delays)) / NS)
    else:
        report.missing("se_ns", "no SE rise in a judged read")
    return report


def main(argv=None, environ=None, stdout=None, stderr=None):
    return run("levwake.macro_figures", "macro", measure, argv, environ, stdout, stderr)


if __name__ == "__main__":
    sys.exit(main())
