import io
import os
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import pytest

from levwake import macro_figures, stimulus
from levwake.schedule import ROOT

VDD = 1.8
# the decks run 2 ns past the schedule, so the last cycle ends inside the data
TRAN_TAIL_NS = 2.0
DRIVER_NS = 0.3
RAMP_NS = 0.1
Q_RAMP_NS = 0.2
CONTROLLER_NS = 0.2
RESET_NS = 0.3
# early rises this long after the clock in a fire cycle, and falls this long after the clock falls
EARLY_NS = 3.0
EARLY_HOLD_NS = 0.55
DRIVER_OFF_NS = 0.8
SE_NS = 1.8
SE_LOW_NS = 10.5
WORDLINE_NS = 0.6
CODES = [9, 10]

SCHEDULE = stimulus.macro_schedule()
READS = {entry.cycle: entry for entry in SCHEDULE.reads()}
WINDOW_READS = [cycle for cycle, entry in READS.items() if entry.inputs == "window"]
HOLD_READS = [cycle for cycle, entry in READS.items() if entry.phase == "inverse_read"]
WAKE2_RISE_NS = next(entry.t_ns for entry in SCHEDULE.events if entry.op == "wake_up" and entry.phase == "wake2") + DRIVER_NS
FALLS_NS = [entry.t_ns + SCHEDULE.period_ns / 2 + DRIVER_NS for entry in SCHEDULE.cycles]


def search_edges(rise, trials=4):
    """Falling edges that set the first trial, end each trial and raise READY, for a wake rising at
    rise: the controller acts on the third falling edge after WAKE, takes one cycle a trial and
    raises READY one cycle after the last."""
    later = [fall for fall in FALLS_NS if fall > rise]
    return later[2:4 + trials]


FIRST_AFTER_WAKE2 = min(cycle for cycle, entry in READS.items()
                        if entry.t_ns + DRIVER_NS > search_edges(WAKE2_RISE_NS)[-1])


def access_default(bit):
    return 2.0 + 0.01 * bit


def lag_default(row):
    return 0.05 + 0.01 * row


@dataclass
class FakeMacro:
    access: dict = field(default_factory=dict)
    se_delay: dict = field(default_factory=dict)
    stuck: set = field(default_factory=set)
    toggles: list = field(default_factory=list)
    fault: list = field(default_factory=list)
    wake2_ready: bool = True
    fire_in_abort: bool = True
    se_at_abort: bool = False
    q_start: int = 0x0F0F
    level: float = VDD
    clock_shift_ns: float = 0.0
    invert_clock: bool = False
    decisions: tuple = (1, 0, 0, 1)
    hold_ns: float = stimulus.HOLD_NS
    setup_ns: float = stimulus.SETUP_NS
    lags: dict = field(default_factory=dict)
    wwl_close: dict = field(default_factory=dict)
    driver_off: dict = field(default_factory=dict)
    runts: list = field(default_factory=list)
    # rblr's level at each fire cycle's TWL rise after the first, and its dip in one read cycle
    rblr_recovered: float = 1.0
    rblr_read_dip: tuple = ()

    def build(self):
        d = DRIVER_NS
        events = {name: [] for name in macro_figures.COLUMNS}

        def put(name, t_ns, value, ramp=RAMP_NS):
            events[name].append((t_ns, value, ramp))

        def put_code(t_ns, code):
            for bit in range(4):
                put(f"code{bit}", t_ns, (code >> bit) & 1)

        for entry in SCHEDULE.cycles:
            put("clk", entry.t_ns + d + self.clock_shift_ns, 1)
            put("clk", entry.t_ns + SCHEDULE.period_ns / 2 + d + self.clock_shift_ns, 0)

        # controller: FIRE from the third falling edge after WAKE, one cycle a trial, READY on the
        # edge that ends the last trial
        half = SCHEDULE.period_ns / 2
        wakes = [entry for entry in SCHEDULE.events if entry.op in ("wake_up", "wake_down")]
        ready_spans = []
        completed = 0
        for index, entry in enumerate(wakes):
            put("wake", entry.t_ns + d, int(entry.op == "wake_up"))
            if entry.op != "wake_up":
                continue
            rise = entry.t_ns + d
            down = wakes[index + 1].t_ns + d if index + 1 < len(wakes) else None
            edges = search_edges(rise, len(self.decisions))
            start = edges[0] + CONTROLLER_NS
            fire_end = edges[-2] + CONTROLLER_NS
            ready = edges[-1] + CONTROLLER_NS
            second = completed == 1
            if (down is None or down > ready) and (self.wake2_ready or not second):
                put("fire", start, 1)
                code = 8
                for step, decision in enumerate(self.decisions):
                    put_code(edges[step] + CONTROLLER_NS, code)
                    cycle = edges[step] + half
                    put("twl", cycle + WORDLINE_NS, 1)
                    put("twl", cycle + half + WORDLINE_NS, 0)
                    put("rblr", cycle + WORDLINE_NS + 1.0, 0)
                    put("rblr", cycle + half + WORDLINE_NS + 2.0, self.rblr_recovered)
                    if decision:
                        put("early", cycle + EARLY_NS, 1)
                        put("early", cycle + half + EARLY_HOLD_NS, 0)
                    code = (code & ~(8 >> step) if decision else code) | (4 >> step)
                put_code(ready, CODES[completed])
                put("fire", fire_end, 0)
                put("ready", ready, 1)
                ready_spans.append((ready, down if down is not None else np.inf))
                completed += 1
                if down is not None:
                    put("ready", down + RESET_NS, 0)
                    put_code(down + RESET_NS, 0)
            elif down is not None and down > start:
                if self.fire_in_abort:
                    put("fire", start, 1)
                    put("fire", down + RESET_NS, 0)
                put_code(start, 8)
                put_code(down + RESET_NS, 0)
                if self.se_at_abort:
                    put("se", down - 1.0, 1)
                    put("se", down + 2.0, 0)

        # reads and stray Q moves, in time order
        actions = [(t_ns, "toggle", bit) for t_ns, bit in self.toggles]
        for entry in READS.values():
            t_clk = entry.t_ns + d
            if any(low < t_clk < high for low, high in ready_spans):
                actions.append((t_clk, "read", entry))
        self.judged = []
        state = self.q_start
        q_toggles = {bit: [] for bit in range(16)}
        for t_ns, kind, item in sorted(actions, key=lambda action: action[0]):
            if kind == "toggle":
                q_toggles[item].append(t_ns)
                state ^= 1 << item
                continue
            self.judged.append(item.cycle)
            se = self.se_delay.get(item.cycle, SE_NS)
            put("se", t_ns + se, 1)
            put("se", t_ns + SE_LOW_NS, 0)
            for bit in range(16):
                expected = (item.data >> bit) & 1
                if (state >> bit) & 1 != expected and (item.cycle, bit) not in self.stuck:
                    q_toggles[bit].append(t_ns + self.access.get((item.cycle, bit), access_default(bit)))
                    state ^= 1 << bit
        for bit, times in q_toggles.items():
            value = (self.q_start >> bit) & 1
            for t_ns in sorted(times):
                value ^= 1
                put(f"q{bit}", t_ns, value, Q_RAMP_NS)

        for low, high in self.fault:
            put("fault", low, 1)
            put("fault", high, 0)
        if self.rblr_read_dip:
            cycle, level = self.rblr_read_dip
            put("rblr", READS[cycle].t_ns + d + 2.0, level)
            put("rblr", READS[cycle].t_ns + d + 12.0, 1)

        # wordlines of every cycle, read or refused
        half = SCHEDULE.period_ns / 2
        for entry in SCHEDULE.cycles:
            t_clk = entry.t_ns + d
            if entry.op == "write":
                close = self.wwl_close.get(entry.cycle, WORDLINE_NS)
                put(f"wwl{entry.address}", t_clk + WORDLINE_NS, 1)
                put(f"wwl{entry.address}", t_clk + half + close, 0)
                off = self.driver_off.get(entry.cycle, DRIVER_OFF_NS)
                put("wen", t_clk + WORDLINE_NS, 1)
                put("wen", t_clk + half + off, 0)
                put("wenb", t_clk + WORDLINE_NS, 0)
                put("wenb", t_clk + half + off, 1)
            elif entry.op == "read":
                lag = self.lags.get(entry.address, lag_default(entry.address))
                put("twl", t_clk + WORDLINE_NS, 1)
                put("twl", t_clk + half + WORDLINE_NS, 0)
                put(f"rwl{entry.address}", t_clk + WORDLINE_NS + lag, 1)
                put(f"rwl{entry.address}", t_clk + half + WORDLINE_NS, 0)

        # inputs at the macro's pins, behind the same driver delay as the clock
        moved = replace(SCHEDULE, hold_ns=self.hold_ns, setup_ns=self.setup_ns)
        for pin, changes in stimulus.input_changes(moved, stimulus.MACRO_PINS).items():
            if f"pin_{pin}" in events:
                for t_ns, value in changes:
                    put(f"pin_{pin}", t_ns + d, value)

        starts = {"clk": 1 if self.invert_clock else 0, "rblr": 1, "wenb": 1}
        starts.update({f"q{bit}": (self.q_start >> bit) & 1 for bit in range(16)})
        traces = {}
        for name, items in events.items():
            value = starts.get(name, 0)
            times, values = [0.0], [value]
            for t_ns, new, ramp in sorted(items):
                if name == "clk" and self.invert_clock:
                    new = 1 - new
                if new == value:
                    continue
                times += [t_ns - ramp / 2, t_ns + ramp / 2]
                values += [value, new]
                value = new
            times.append(SCHEDULE.duration_ns + TRAN_TAIL_NS)
            values.append(value)
            traces[name] = (np.array(times), np.array(values, dtype=float) * self.level)
        for name, t_ns, height in self.runts:
            times, values = traces[name]
            low = np.interp(t_ns, times, values)
            spike = [t_ns - 0.2, t_ns, t_ns + 0.2]
            order = np.argsort(np.concatenate([times, spike]), kind="stable")
            traces[name] = (np.concatenate([times, spike])[order], np.concatenate([values, [low, height, low]])[order])
        grid = np.unique(np.round(np.concatenate([times for times, _ in traces.values()]), 6))
        grid = grid[(grid >= 0) & (grid <= SCHEDULE.duration_ns + TRAN_TAIL_NS)]
        self.grid = grid * 1e-9
        self.columns = {name: np.interp(grid, *trace) for name, trace in traces.items()}
        return self

    def write(self, folder, style="plain", drop=None):
        names = [name for name in macro_figures.COLUMNS if name != drop]
        header = {"plain": lambda n: n, "vector": lambda n: f"v({n})", "upper": lambda n: f"V({n.upper()})"}[style]
        lines = [" " + " ".join(f"{label:<19}" for label in ["time"] + [header(name) for name in names])]
        table = np.column_stack([self.grid] + [self.columns[name] for name in names])
        lines += [" " + " ".join(f"{value: .12e}" for value in row) + " " for row in table]
        path = Path(folder) / macro_figures.WAVE_FILE
        path.write_text("\n".join(lines) + "\n")
        return path


def run(folder, schedule=None, vdd=VDD, environ=None):
    schedule = schedule or write_schedule(folder)
    stdout, stderr = io.StringIO(), io.StringIO()
    environ = {"SIGNOFF_VDD": str(vdd)} if environ is None else environ
    status = macro_figures.main([str(folder), "--schedule", str(schedule)], environ, stdout, stderr)
    figures = {}
    for line in stdout.getvalue().splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures.setdefault(name, []).append(float(value))
    return status, figures, stderr.getvalue()


def write_schedule(folder, schedule=SCHEDULE):
    path = Path(folder) / "schedule.csv"
    path.write_text(schedule.text("test"))
    return path


def measured(tmp_path, fake=None, **keywords):
    fake = (fake or FakeMacro()).build()
    fake.write(tmp_path)
    return run(tmp_path, **keywords)


# 16 checkerboard reads, the read before sleep, the two warm-up reads after READY and 15 inverse reads
JUDGED_READS = 34
ALL_BITS = JUDGED_READS * 16


def test_clean_run(tmp_path):
    fake = FakeMacro().build()
    fake.write(tmp_path)
    status, figures, stderr = run(tmp_path)
    assert status == 0, stderr
    assert len(fake.judged) == JUDGED_READS
    assert figures["bits_correct"] == [ALL_BITS]
    assert figures["bit_errors"] == [0]
    assert figures["access_ns"][0] == pytest.approx(2.15, abs=1e-3)
    assert figures["wake_to_read_ns"][0] == pytest.approx(READS[FIRST_AFTER_WAKE2].t_ns + DRIVER_NS + 2.15 - WAKE2_RISE_NS, abs=1e-3)
    assert figures["code"] == CODES
    assert figures["searches"] == [2]
    assert figures["search_in_range"] == [1]
    assert figures["aborted"] == [1]
    assert figures["se_at_abort"] == [0]
    assert figures["fault"] == [0]
    assert figures["se_ns"][0] == pytest.approx(SE_NS, abs=1e-3)
    assert figures["hold_errors"] == [0]
    assert figures["setup_errors"] == [0]
    assert figures["window_access_ns"][0] == pytest.approx(2.15, abs=1e-3)
    assert figures["hold_ns"][0] == pytest.approx(stimulus.HOLD_NS, abs=1e-3)
    assert figures["setup_ns"][0] == pytest.approx(stimulus.SETUP_NS, abs=1e-3)
    assert figures["wwl_close_ns"][0] == pytest.approx(WORDLINE_NS + 0.4 * RAMP_NS, abs=1e-3)
    assert figures["runt_pct"][0] < 0.1
    assert figures["rwl_lag_ps"][0] == pytest.approx(1000 * lag_default(15), abs=0.5)
    assert figures["latest_row"] == [15]
    assert [figures[f"row{row}_lag_ps"][0] for row in range(16)] == pytest.approx(
        [1000 * lag_default(row) for row in range(16)], abs=0.5
    )
    assert figures["early_settle_ns"][0] == pytest.approx(SCHEDULE.period_ns / 2 - EARLY_NS, abs=1e-3)
    assert figures["early_hold_ns"][0] == pytest.approx(EARLY_HOLD_NS, abs=1e-3)
    assert figures["code_settle_ns"][0] == pytest.approx(SCHEDULE.period_ns / 2 + WORDLINE_NS - CONTROLLER_NS,
                                                         abs=1e-3)
    assert figures["rblr_fire_start_pct"][0] == pytest.approx(0.0, abs=1e-6)
    assert figures["rblr_read_droop_pct"][0] == pytest.approx(0.0, abs=1e-6)
    assert list(figures) == [
        "bits_correct", "bit_errors", "access_ns", "wake_to_read_ns", "code",
        "searches", "search_in_range", "early_settle_ns", "early_hold_ns", "code_settle_ns",
        "rblr_fire_start_pct", "rblr_read_droop_pct",
        "aborted", "se_at_abort", "fault", "se_ns",
        "hold_errors", "setup_errors", "window_access_ns", "hold_ns", "setup_ns",
        "wwl_close_ns", "runt_pct", "rwl_lag_ps", "latest_row",
    ] + [f"row{row}_lag_ps" for row in range(16)] + ["driver_off_ns"]
    assert figures["driver_off_ns"][0] == pytest.approx(DRIVER_OFF_NS, abs=1e-3)


def test_read_groups():
    assert WINDOW_READS == list(range(25, 41))
    assert len(HOLD_READS) == 15
    assert {READS[cycle].inputs for cycle in HOLD_READS} == {"hold"}


def test_window_read_wrong(tmp_path):
    status, figures, stderr = measured(tmp_path, FakeMacro(stuck={(WINDOW_READS[3], 7)}))
    assert status == 0, stderr
    assert figures["bit_errors"] == [1]
    assert figures["setup_errors"] == [1]
    assert figures["hold_errors"] == [1]


def test_read_after_hold_write_wrong(tmp_path):
    status, figures, stderr = measured(tmp_path, FakeMacro(stuck={(HOLD_READS[4], 2), (HOLD_READS[8], 9)}))
    assert status == 0, stderr
    assert figures["bit_errors"] == [2]
    assert figures["hold_errors"] == [2]
    assert figures["setup_errors"] == [0]


def test_refused_window_reads_count_in_both(tmp_path):
    fake = FakeMacro().build()
    first, last = (READS[cycle].t_ns + DRIVER_NS for cycle in (WINDOW_READS[0], WINDOW_READS[1]))
    inside = (fake.grid > (first - 1) * 1e-9) & (fake.grid < (last + 5) * 1e-9)
    fake.columns["ready"][inside] = 0.0
    fake.write(tmp_path)
    status, figures, stderr = run(tmp_path)
    assert figures["setup_errors"] == [32]
    assert figures["hold_errors"] == [32]
    assert "READY low" in stderr


def test_slow_window_read_leaves_access(tmp_path):
    fake = FakeMacro(access={(WINDOW_READS[2], 4): 2.7, (HOLD_READS[2], 4): 2.3})
    status, figures, stderr = measured(tmp_path, fake)
    assert status == 0, stderr
    assert figures["access_ns"][0] == pytest.approx(2.3, abs=1e-3)
    assert figures["window_access_ns"][0] == pytest.approx(2.7, abs=1e-3)


@pytest.mark.parametrize("setup_ns, hold_ns", [(0.5, 1.0), (0.9, 0.4), (2.0, 2.5)])
def test_input_times_at_the_pins(tmp_path, setup_ns, hold_ns):
    status, figures, stderr = measured(tmp_path, FakeMacro(setup_ns=setup_ns, hold_ns=hold_ns))
    assert status == 0, stderr
    assert figures["setup_ns"][0] == pytest.approx(setup_ns, abs=1e-3)
    assert figures["hold_ns"][0] == pytest.approx(hold_ns, abs=1e-3)


def test_runt_in_the_low_phase(tmp_path):
    fall = READS[HOLD_READS[3]].t_ns + DRIVER_NS + SCHEDULE.period_ns / 2
    status, figures, stderr = measured(tmp_path, FakeMacro(runts=[("rwl9", fall + 4.0, 0.27)]))
    assert status == 0, stderr
    assert figures["runt_pct"][0] == pytest.approx(15.0, abs=0.05)
    assert "rwl9" in stderr


def test_runt_in_the_high_phase_does_not_count(tmp_path):
    rise = READS[HOLD_READS[3]].t_ns + DRIVER_NS
    status, figures, _ = measured(tmp_path, FakeMacro(runts=[("wwl2", rise + 5.0, 0.9)]))
    assert figures["runt_pct"][0] < 0.1


def test_late_wwl_close_and_latest_row(tmp_path):
    write = next(entry for entry in SCHEDULE.cycles if entry.phase == "inverse_write" and entry.address == 7)
    status, figures, _ = measured(tmp_path, FakeMacro(wwl_close={write.cycle: 1.3}, lags={4: 0.45}))
    assert status == 0
    assert figures["wwl_close_ns"][0] == pytest.approx(1.3 + 0.4 * RAMP_NS, abs=1e-3)
    assert figures["latest_row"] == [4]
    assert figures["rwl_lag_ps"][0] == pytest.approx(450.0, abs=0.5)


def test_wordline_that_never_closes(tmp_path):
    fake = FakeMacro().build()
    write = next(entry for entry in SCHEDULE.cycles if entry.phase == "inverse_write" and entry.address == 11)
    late = fake.grid > (write.t_ns + 1.0) * 1e-9
    fake.columns["wwl11"][late] = VDD
    fake.write(tmp_path)
    fails_cleanly(run(tmp_path), "WWL11 never closes")


@pytest.mark.parametrize("column", ["pin_ce", "wwl3", "rwl12", "twl"])
def test_missing_wordline_or_pin_column(tmp_path, column):
    FakeMacro().build().write(tmp_path, drop=column)
    fails_cleanly(run(tmp_path), f"missing columns {column}")


def test_garbled_input_timing(tmp_path):
    FakeMacro().build().write(tmp_path)
    path = write_schedule(tmp_path)
    path.write_text(path.read_text().replace(",checker_read,window", ",checker_read,windo", 1))
    fails_cleanly(run(tmp_path, schedule=path), "bad inputs 'windo'")


@pytest.mark.parametrize("decisions, in_range", [((0, 0, 0, 0), 0), ((1, 1, 1, 1), 0), ((0, 1, 1, 1), 1)])
def test_search_in_range(tmp_path, decisions, in_range):
    FakeMacro(decisions=decisions).build().write(tmp_path)
    status, figures, stderr = run(tmp_path)
    assert figures["search_in_range"] == [in_range]
    # a search without an early trial leaves EARLY's hold unmeasured
    if any(decisions):
        assert status == 0, stderr
    else:
        assert status == 1 and "early_hold_ns not measured" in stderr


def test_search_with_too_few_fires(tmp_path):
    FakeMacro(decisions=(1, 0, 0)).build().write(tmp_path)
    status, figures, stderr = run(tmp_path)
    assert status == 1
    assert "search_in_range" not in figures
    assert "a search with 3 FIRE pulses" in stderr


def test_first_read_after_second_wake_follows_ready():
    entry = READS[FIRST_AFTER_WAKE2]
    assert entry.t_ns == pytest.approx(1610.0) and entry.phase == "wake2_read"
    assert entry.data == READS[57].data ^ 0xFFFF


@pytest.mark.parametrize("style", ["vector", "upper"])
def test_column_spellings_agree(tmp_path, style):
    fake = FakeMacro().build()
    fake.write(tmp_path)
    plain = run(tmp_path)
    fake.write(tmp_path, style=style)
    assert run(tmp_path) == plain


def test_low_supply(tmp_path):
    status, figures, _ = measured(tmp_path, FakeMacro(level=1.62), vdd=1.62)
    assert status == 0
    assert figures["bits_correct"] == [ALL_BITS] and figures["access_ns"][0] == pytest.approx(2.15, abs=1e-3)


@pytest.mark.parametrize("first, second", [(2.6, 2.4), (2.4, 2.6)])
def test_worst_access_in_either_order(tmp_path, first, second):
    fake = FakeMacro(access={(57, 3): first, (77, 12): second})
    status, figures, _ = measured(tmp_path, fake)
    assert status == 0
    assert figures["access_ns"][0] == pytest.approx(2.6, abs=1e-3)
    assert figures["bit_errors"] == [0]


@pytest.mark.parametrize("slow_bit", [3, 12])
def test_wake_to_read_takes_the_last_bit(tmp_path, slow_bit):
    fake = FakeMacro(access={(FIRST_AFTER_WAKE2, slow_bit): 2.5})
    status, figures, _ = measured(tmp_path, fake)
    assert status == 0
    assert figures["wake_to_read_ns"][0] == pytest.approx(READS[FIRST_AFTER_WAKE2].t_ns + DRIVER_NS + 2.5 - WAKE2_RISE_NS, abs=1e-3)


def test_se_delay_is_a_mean(tmp_path):
    fake = FakeMacro(se_delay={cycle: 1.2 if cycle % 3 else 2.4 for cycle in READS}).build()
    fake.write(tmp_path)
    status, figures, _ = run(tmp_path)
    expected = np.mean([1.2 if cycle % 3 else 2.4 for cycle in fake.judged])
    assert status == 0
    assert figures["se_ns"][0] == pytest.approx(expected, abs=1e-3)
    assert abs(expected - 1.8) > 0.01


def test_bit_expected_to_change_that_never_does(tmp_path):
    status, figures, stderr = measured(tmp_path, FakeMacro(stuck={(27, 3)}))
    assert status == 0
    assert figures["bit_errors"] == [1]
    assert figures["bits_correct"] == [ALL_BITS - 1]
    assert "cycle 27" in stderr and "q3 wrong" in stderr


def test_missing_change_in_the_first_read_after_wake(tmp_path):
    status, figures, stderr = measured(tmp_path, FakeMacro(stuck={(FIRST_AFTER_WAKE2, 5)}))
    assert status == 1
    assert "wake_to_read_ns" not in figures
    assert "wake_to_read_ns not measured" in stderr
    assert figures["bit_errors"] == [1]


def test_bit_that_settles_after_se_is_wrong(tmp_path):
    status, figures, _ = measured(tmp_path, FakeMacro(access={(27, 3): 3.5}))
    assert figures["bit_errors"] == [1]
    assert figures["access_ns"][0] == pytest.approx(2.15, abs=1e-3)


def test_bit_crossing_three_times_gives_no_access_time(tmp_path):
    t_clk = READS[27].t_ns + DRIVER_NS
    fake = FakeMacro(toggles=[(t_clk + 5.0, 4), (t_clk + 6.0, 4)])
    status, figures, _ = measured(tmp_path, fake)
    assert figures["bit_errors"] == [1]
    assert figures["access_ns"][0] == pytest.approx(2.15, abs=1e-3)


def test_bit_that_moves_back_late_in_the_cycle(tmp_path):
    t_clk = READS[27].t_ns + DRIVER_NS
    status, figures, _ = measured(tmp_path, FakeMacro(toggles=[(t_clk + 12.0, 4)]))
    assert figures["bit_errors"] == [1]
    assert figures["bits_correct"] == [ALL_BITS - 1]


@pytest.mark.parametrize("offsets", [(4.0, 4.5), (4.0,)])
def test_bit_that_should_hold_moves(tmp_path, offsets):
    assert READS[75].data == READS[74].data
    t_clk = READS[75].t_ns + DRIVER_NS
    status, figures, _ = measured(tmp_path, FakeMacro(toggles=[(t_clk + offset, 6) for offset in offsets]))
    assert figures["bit_errors"] == [1]
    assert figures["bits_correct"] == [ALL_BITS - 1]


def test_no_access_time_from_the_first_read(tmp_path):
    assert (0x0F0F >> 1) & 1 != (READS[25].data >> 1) & 1
    status, figures, _ = measured(tmp_path, FakeMacro(q_start=0x0F0F, access={(25, 1): 2.7}))
    assert figures["bit_errors"] == [0]
    assert figures["access_ns"][0] == pytest.approx(2.15, abs=1e-3)


def test_q_moves_while_not_judged(tmp_path):
    warm_up = READS[66].t_ns + DRIVER_NS
    fake = FakeMacro(toggles=[(warm_up + 5.0, 2), (warm_up + 6.0, 2), (1300.0, 0), (1420.0, 9)])
    status, figures, stderr = measured(tmp_path, fake)
    assert status == 0
    assert figures["bit_errors"] == [4]
    assert figures["bits_correct"] == [ALL_BITS]
    assert "q0 moved at 1300.000 ns" in stderr


def test_fault_during_reads(tmp_path):
    fake = FakeMacro(fault=[(1651.0, 1945.0)]).build()
    fake.write(tmp_path)
    status, figures, _ = run(tmp_path)
    counted = sum(1 for cycle in fake.judged if READS[cycle].t_ns > 1640) * 16
    assert counted == 15 * 16
    assert figures["bit_errors"] == [counted]
    assert figures["bits_correct"] == [ALL_BITS - counted]
    assert figures["fault"] == [1]


def test_fault_outside_reads(tmp_path):
    status, figures, _ = measured(tmp_path, FakeMacro(fault=[(1260.0, 1265.0)]))
    assert figures["fault"] == [1]
    assert figures["bit_errors"] == [0]


def test_no_ready_after_second_wake(tmp_path):
    status, figures, stderr = measured(tmp_path, FakeMacro(wake2_ready=False))
    assert status == 1
    assert figures["searches"] == [1]
    assert figures["code"] == [CODES[0]]
    assert figures["bit_errors"] == [15 * 16]
    assert figures["bits_correct"] == [17 * 16]
    assert "wake_to_read_ns not measured" in stderr


def test_se_high_at_abort(tmp_path):
    status, figures, _ = measured(tmp_path, FakeMacro(se_at_abort=True))
    assert figures["aborted"] == [1]
    assert figures["se_at_abort"] == [1]


def test_abort_with_cal_low(tmp_path):
    status, figures, _ = measured(tmp_path, FakeMacro(fire_in_abort=False))
    assert figures["aborted"] == [0]
    assert "se_at_abort" not in figures


def fails_cleanly(result, message):
    status, figures, stderr = result
    assert status == 1
    assert figures == {}
    assert message in stderr
    assert "no figures printed" in stderr


def test_missing_wave(tmp_path):
    fails_cleanly(run(tmp_path), "file not found")


def test_missing_column(tmp_path):
    FakeMacro().build().write(tmp_path, drop="q7")
    fails_cleanly(run(tmp_path), "missing columns q7")


def test_truncated_wave(tmp_path):
    path = FakeMacro().build().write(tmp_path)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    fails_cleanly(run(tmp_path), "truncated")


def test_run_cut_short(tmp_path):
    path = FakeMacro().build().write(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) * 2 // 3]))
    fails_cleanly(run(tmp_path), "before the schedule's")


def test_non_numeric_field(tmp_path):
    path = FakeMacro().build().write(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[100].split()
    fields[5] = "1.8O"
    lines[100] = " ".join(fields) + "\n"
    path.write_text("".join(lines))
    fails_cleanly(run(tmp_path), "line 101: non-numeric field '1.8O'")


def test_time_going_back(tmp_path):
    path = FakeMacro().build().write(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    lines[200], lines[201] = lines[201], lines[200]
    path.write_text("".join(lines))
    fails_cleanly(run(tmp_path), "line 202: time does not increase")


def test_supply_not_given(tmp_path):
    FakeMacro().build().write(tmp_path)
    fails_cleanly(run(tmp_path, environ={}), "SIGNOFF_VDD is not set")
    fails_cleanly(run(tmp_path, environ={"SIGNOFF_VDD": "1.8V"}), "not a number")


def test_wrong_schedule(tmp_path):
    FakeMacro().build().write(tmp_path)
    other = write_schedule(tmp_path, stimulus.energy_schedule())
    fails_cleanly(run(tmp_path, schedule=other), "CLK rising edges")


def test_missing_or_garbled_schedule(tmp_path):
    FakeMacro().build().write(tmp_path)
    fails_cleanly(run(tmp_path, schedule=tmp_path / "none.csv"), "file not found")
    path = write_schedule(tmp_path)
    path.write_text(path.read_text().replace(",read,", ",reed,", 1))
    fails_cleanly(run(tmp_path, schedule=path), "unknown op 'reed'")


def test_inverted_clock(tmp_path):
    FakeMacro(invert_clock=True).build().write(tmp_path)
    fails_cleanly(run(tmp_path), "CLK rising edges")


def test_clock_off_schedule(tmp_path):
    FakeMacro(clock_shift_ns=5.0).build().write(tmp_path)
    fails_cleanly(run(tmp_path), "CLK rising edges number")


def test_threshold_follows_supply(tmp_path):
    FakeMacro().build().write(tmp_path)
    fails_cleanly(run(tmp_path, vdd=3.8), "0 CLK rising edges")


def test_command_line_with_committed_schedule(tmp_path):
    FakeMacro().build().write(tmp_path)
    result = subprocess.run(
        [sys.executable, "-m", "levwake.macro_figures", str(tmp_path)],
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_VDD": "1.8"},
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == f"bits_correct = {ALL_BITS}"
    assert lines[1] == "bit_errors = 0"
    assert lines[2] == "access_ns = 2.1500"


def test_ready_before_the_first_wake_is_no_search(tmp_path):
    fake = FakeMacro().build()
    early = (fake.grid > 45e-9) & (fake.grid < 80e-9)
    fake.columns["ready"][early] = VDD
    fake.write(tmp_path)
    status, figures, _ = run(tmp_path)
    assert np.any(early)
    assert figures["searches"] == [2]
    assert figures["code"] == CODES


def test_replica_not_recovered_between_fire_cycles(tmp_path):
    status, figures, _ = measured(tmp_path, FakeMacro(rblr_recovered=0.97))
    assert status == 0
    assert figures["rblr_fire_start_pct"][0] == pytest.approx(3.0, abs=1e-3)
    assert figures["rblr_read_droop_pct"][0] == pytest.approx(3.0, abs=1e-3)


def test_replica_discharged_in_a_read(tmp_path):
    status, figures, _ = measured(tmp_path, FakeMacro(rblr_read_dip=(WINDOW_READS[4], 0.6)))
    assert status == 0
    assert figures["rblr_read_droop_pct"][0] == pytest.approx(40.0, abs=1e-3)
    assert figures["rblr_fire_start_pct"][0] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("settle, hold", [(2.0, 0.3), (6.5, 1.1)])
def test_early_timing_of_known_edges(tmp_path, settle, hold, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "EARLY_NS", SCHEDULE.period_ns / 2 - settle)
    monkeypatch.setattr(sys.modules[__name__], "EARLY_HOLD_NS", hold)
    status, figures, _ = measured(tmp_path)
    assert status == 0
    assert figures["early_settle_ns"][0] == pytest.approx(settle, abs=1e-3)
    assert figures["early_hold_ns"][0] == pytest.approx(hold, abs=1e-3)


def test_driver_off_is_the_earliest(tmp_path):
    writes = [entry.cycle for entry in SCHEDULE.cycles if entry.op == "write"]
    status, figures, _ = measured(tmp_path, FakeMacro(driver_off={writes[3]: 0.45, writes[9]: 1.3}))
    assert status == 0
    assert figures["driver_off_ns"][0] == pytest.approx(0.45, abs=1e-3)


def test_driver_that_never_turns_off_fails(tmp_path):
    fake = FakeMacro().build()
    last = max(entry.t_ns for entry in SCHEDULE.cycles if entry.op == "write") + DRIVER_NS
    fake.columns["wen"][fake.grid > (last + 5) * 1e-9] = VDD
    fake.columns["wenb"][fake.grid > (last + 5) * 1e-9] = 0.0
    fake.write(tmp_path)
    status, figures, stderr = run(tmp_path)
    assert status == 1
    assert "write drivers stay on" in stderr
