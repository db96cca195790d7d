import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from levwake.figures import (CODE_BITS, NS, InputError, Report, add_search_range, check_span, fire_cycles, load,
                             match_edges, run, search_trials, searches)
from levwake.schedule import ROWS, WORD_BITS
from levwake.waves import WaveError, crossings, falling, rising, sample, window_max
from levwake.wordlines import LOW_FRACTION, highest_runt, rwl_lags

WAVE_FILE = "macro_wave.txt"
BASE_COLUMNS = (
    ["clk", "wake", "ready", "fault"]
    + [f"code{bit}" for bit in range(4)]
    + ["se", "fire", "early"]
    + [f"q{bit}" for bit in range(WORD_BITS)]
)
RWL = [f"rwl{row}" for row in range(ROWS)]
WWL = [f"wwl{row}" for row in range(ROWS)]
WORDLINES = ["twl"] + RWL + WWL
PINS = ["pin_ce", "pin_we"] + [f"pin_a{bit}" for bit in range(4)] + [f"pin_d{bit}" for bit in range(WORD_BITS)]
COLUMNS = BASE_COLUMNS + WORDLINES + ["rblr", "wen", "wenb"] + PINS
SE_SETTLE_NS = 1.0
SAMPLE_GUARD_NS = 0.1
PS = 1e-12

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
        self.refused = []
        for index, entry in enumerate(self.cycles):
            if entry.op != "read":
                continue
            start, stop = self.window(index)
            if self.high("ready", start):
                judged.append(self.judge(entry, start, stop, known=bool(judged)))
            elif entry.phase not in OPTIONAL_READ_PHASES:
                refused += WORD_BITS
                self.refused.append(entry)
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


def last_writes(schedule):
    """The write that last set the word each read expects, by read cycle (None before any write)."""
    written = {}
    found = {}
    for entry in schedule.cycles:
        if entry.op == "write":
            written[entry.address] = entry
        elif entry.op == "read":
            found[entry.cycle] = written.get(entry.address)
    return found


def errors_where(macro, judged, chosen):
    """Bit errors of the judged and refused reads whose schedule entry chosen(entry) accepts."""
    entries = {entry.cycle: entry for entry in macro.cycles}
    errors = sum(read.errors for read in judged if chosen(entries[read.cycle]))
    return errors + WORD_BITS * sum(1 for entry in macro.refused if chosen(entry))


def write_ends(macro):
    """(entry, falling CLK edge) of every write whose clock falls inside the data."""
    return cycle_falls(macro, lambda entry: entry.op == "write")


def hold_times(macro, pins, ends):
    """Time from each falling edge of ends to the first move of any of pins in the low phase after it."""
    moves = [crossings(macro.time, macro.wave[pin], macro.threshold)[0] for pin in pins]
    holds = []
    for _, fall in ends:
        stop = fall + macro.schedule.period_ns / 2 * NS
        first = min(times[(times > fall) & (times < stop)].min(initial=stop) for times in moves)
        if first < stop:
            holds.append(first - fall)
    return holds


def setup_times(macro, pins, chosen):
    """Time from the last move of any of pins in the low phase before each chosen cycle to its rising edge."""
    moves = [crossings(macro.time, macro.wave[pin], macro.threshold)[0] for pin in pins]
    setups = []
    for index, entry in enumerate(macro.cycles):
        if not chosen(entry):
            continue
        rise = macro.clock[index]
        start = rise - macro.schedule.period_ns / 2 * NS
        last = max(times[(times > start) & (times < rise)].max(initial=start) for times in moves)
        if last > start:
            setups.append(rise - last)
    return setups


def cycle_falls(macro, chosen):
    """(entry, falling CLK edge) of every chosen cycle whose clock falls inside the data."""
    falls = falling(macro.time, macro.wave["clk"], macro.threshold)
    ends = []
    for index, entry in enumerate(macro.cycles):
        if not chosen(entry):
            continue
        start, _ = macro.window(index)
        later = falls[falls > start]
        if len(later):
            ends.append((entry, later[0]))
    return ends


def wwl_close_times(macro, vdd):
    """Time from the falling edge that ends each write to its WWL falling below 10% of vdd."""
    closes = []
    for entry, fall in write_ends(macro):
        times = falling(macro.time, macro.wave[WWL[entry.address]], LOW_FRACTION * vdd)
        later = times[times > fall]
        if not len(later):
            raise WaveError(f"{macro.wave.path}: WWL{entry.address} never closes after the write in cycle {entry.cycle}")
        closes.append(later[0] - fall)
    return closes


def driver_off_times(macro):
    """Time from the falling edge that ends each write to the later of wen's fall and wenb's rise,
    where the write drivers let go of the bitlines."""
    wen = falling(macro.time, macro.wave["wen"], macro.threshold)
    wenb = rising(macro.time, macro.wave["wenb"], macro.threshold)
    offs = []
    for entry, fall in write_ends(macro):
        later = [edges[edges > fall] for edges in (wen, wenb)]
        if not all(len(edges) for edges in later):
            raise WaveError(f"{macro.wave.path}: the write drivers stay on after the write in cycle {entry.cycle}")
        offs.append(max(edges[0] for edges in later) - fall)
    return offs


def add_wordline_figures(macro, report, vdd):
    """runt_pct, wwl_close_ns and the TWL to RWL delay of every row."""
    wave = macro.wave
    closes = wwl_close_times(macro, vdd)
    if closes:
        report.add("wwl_close_ns", max(closes) / NS)
    else:
        report.missing("wwl_close_ns", "no write in the data")

    # wordline runts in the low phase
    runt = highest_runt(wave.time, wave["clk"], {name: wave[name] for name in WORDLINES}, vdd)
    report.add("runt_pct", 100 * runt.level / vdd)
    if runt.line:
        macro.notes.append(f"highest low-phase level: {runt.line} at {runt.t / NS:.3f} ns, {runt.level:.3f} V")

    # selected RWL against TWL
    worst = {}
    for index, entry in enumerate(macro.cycles):
        if entry.op != "read":
            continue
        start, stop = macro.window(index)
        try:
            (lag,) = rwl_lags(wave.time, wave["twl"], {entry.address: wave[RWL[entry.address]]},
                              [(entry.cycle, entry.address, start, stop)], vdd)
        except WaveError as error:
            macro.notes.append(str(error))
            continue
        if entry.address not in worst or lag.lag > worst[entry.address].lag:
            worst[entry.address] = lag
    missing = sorted(set(range(ROWS)) - set(worst))
    if missing:
        report.missing("rwl_lag_ps", f"no TWL to RWL delay for rows {' '.join(map(str, missing))}")
    else:
        latest = max(worst.values(), key=lambda lag: lag.lag)
        report.add("rwl_lag_ps", latest.lag / PS)
        report.add("latest_row", latest.row)
        for row in range(ROWS):
            report.add(f"row{row}_lag_ps", worst[row].lag / PS)


def add_search_timing(macro, report, spans, vdd):
    """early_settle_ns, early_hold_ns, code_settle_ns and rblr_fire_start_pct over the fire cycles of
    the searches in spans.

    EARLY must be settled at the falling edge that samples it and held after it until TWL's fall
    resets the arbiter; CODE must be settled at the starving bank before the fire cycle's TWL.
    An EARLY that does not move in a fire cycle counts as settled from the cycle's rising edge.
    """
    wave, threshold = macro.wave, macro.threshold
    early_moves, _ = crossings(macro.time, wave["early"], threshold)
    code_moves = np.sort(np.concatenate([crossings(macro.time, wave[f"code{bit}"], threshold)[0]
                                         for bit in range(CODE_BITS)]))
    twl_rises = rising(macro.time, wave["twl"], threshold)
    half = macro.schedule.period_ns / 2 * NS
    settles, holds, code_settles, starts = [], [], [], []
    for start, stop in spans:
        for rise, fall in fire_cycles(wave, threshold, start, stop):
            moves = early_moves[(early_moves > rise) & (early_moves <= fall)]
            settles.append(fall - (moves[-1] if len(moves) else rise))
            if macro.high("early", fall):
                later = early_moves[early_moves > fall]
                if not len(later):
                    raise WaveError(f"{wave.path}: EARLY never falls after the sampling edge at {fall / NS:.3f} ns")
                holds.append(later[0] - fall)

            twl = twl_rises[(twl_rises > rise) & (twl_rises < fall)]
            if not len(twl):
                raise WaveError(f"{wave.path}: no TWL rise in the fire cycle at {rise / NS:.3f} ns")
            # at the rising edge, before TWL opens the firing cells
            starts.append(vdd - sample(macro.time, wave["rblr"], rise, wave.path))
            moves = code_moves[(code_moves > rise - half) & (code_moves < twl[0])]
            code_settles.append(twl[0] - (moves[-1] if len(moves) else rise - half))
    if not settles:
        report.missing("early_settle_ns", "no fire cycle in a completed search")
        report.missing("rblr_fire_start_pct", "no fire cycle in a completed search")
        return
    report.add("early_settle_ns", min(settles) / NS)
    if holds:
        report.add("early_hold_ns", min(holds) / NS)
    else:
        report.missing("early_hold_ns", "no fire cycle ended with EARLY high")
    report.add("code_settle_ns", min(code_settles) / NS)
    report.add("rblr_fire_start_pct", 100 * max(starts) / vdd)


def add_replica_rest(macro, report, judged, vdd):
    """rblr_read_droop_pct: the replica bitline's lowest level in any judged read, below vdd."""
    if not judged:
        report.missing("rblr_read_droop_pct", "no judged read")
        return
    lowest = min(-window_max(macro.time, -macro.wave["rblr"], read.start, read.stop) for read in judged)
    report.add("rblr_read_droop_pct", 100 * (vdd - lowest) / vdd)


def measure(signoff_dir, schedule, vdd):
    wave = load(Path(signoff_dir) / WAVE_FILE, COLUMNS)
    check_span(wave, schedule)
    macro = MacroWave(wave, schedule, vdd)
    wake = macro.read_at_once_wake()
    report = Report()
    report.notes = macro.notes
    judged = count_bits(macro, report)
    entries = {entry.cycle: entry for entry in macro.cycles}

    # access from reads whose inputs settled long before the clock
    access = [t - read.start for read in judged if entries[read.cycle].inputs != "window" for t in read.change_times]
    if access:
        report.add("access_ns", max(access) / NS)
    else:
        report.missing("access_ns", "no judged read outside the window cycles moved a bit from a known value")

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
    spans = [(macro.wake_rises[macro.wake_rises < ready][-1], ready) for ready in ready_rises]
    add_search_range(report, [search_trials(wave, macro.threshold, start, stop) for start, stop in spans])
    add_search_timing(macro, report, spans, vdd)
    add_replica_rest(macro, report, judged, vdd)

    aborts = [t for t in macro.wake_falls if macro.high("fire", t)]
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

    # setup and hold cases
    writes = last_writes(schedule)

    def after_hold_write(entry):
        write = writes.get(entry.cycle)
        return write is not None and write.inputs in ("hold", "window")

    def in_window(entry):
        write = writes.get(entry.cycle)
        return entry.inputs == "window" or (write is not None and write.inputs == "window")

    held = [entry for entry in macro.cycles if entry.op == "read" and after_hold_write(entry)]
    windowed = [entry for entry in macro.cycles if entry.op == "read" and in_window(entry)]
    if held:
        report.add("hold_errors", errors_where(macro, judged, after_hold_write))
    else:
        report.missing("hold_errors", "no read after a write whose inputs move at the hold time")
    if windowed:
        report.add("setup_errors", errors_where(macro, judged, in_window))
    else:
        report.missing("setup_errors", "no window cycle read or read back")
    window_access = [t - read.start for read in judged if entries[read.cycle].inputs == "window" for t in read.change_times]
    if window_access:
        report.add("window_access_ns", max(window_access) / NS)

    # inputs at the macro's pins
    holds = hold_times(macro, PINS, cycle_falls(macro, lambda entry: entry.inputs in ("hold", "window")))
    if holds:
        report.add("hold_ns", min(holds) / NS)
    else:
        report.missing("hold_ns", "no input moved in the low phase after a hold or window cycle")
    setups = setup_times(macro, PINS, lambda entry: entry.inputs == "window")
    if setups:
        report.add("setup_ns", min(setups) / NS)
    elif any(entry.inputs == "window" for entry in macro.cycles):
        report.missing("setup_ns", "no input moved in the low phase before a window cycle")

    add_wordline_figures(macro, report, vdd)

    # the drivers' earliest turn-off beside WWL's latest close, so that their order shows
    offs = driver_off_times(macro)
    if offs:
        report.add("driver_off_ns", min(offs) / NS)
    else:
        report.missing("driver_off_ns", "no write in the data")
    return report


def main(argv=None, environ=None, stdout=None, stderr=None):
    return run("levwake.macro_figures", "macro", measure, argv, environ, stdout, stderr)


if __name__ == "__main__":
    sys.exit(main())
