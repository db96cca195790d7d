import io
import os
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import pytest

from levwake import stimulus, write_hold_figures
from levwake.schedule import ROOT

VDD = 1.62
# the decks run 2 ns past the schedule, so the last cycle ends inside the data
TRAN_TAIL_NS = 2.0
DRIVER_NS = 0.3
RAMP_NS = 0.1
CONTROLLER_NS = 0.2
WORDLINE_NS = 0.6
SE_NS = 1.8
ACCESS_NS = 2.2
CODE = 6

SCHEDULE = stimulus.write_hold_schedule()
READS = SCHEDULE.reads()


def default_lag(row):
    return 0.05 + 0.01 * row


@dataclass
class FakeBench:
    lags: dict = field(default_factory=dict)
    runts: list = field(default_factory=list)
    stuck: set = field(default_factory=set)
    wwl_close: dict = field(default_factory=dict)
    hold_ns: float = 1.0
    q_start: int = 0x00FF
    decisions: tuple = (1, 0, 0, 1)

    def build(self):
        events = {name: [] for name in write_hold_figures.COLUMNS}

        def put(name, t_ns, value):
            events[name].append((t_ns, value))

        def pulse(name, rise, fall):
            put(name, rise, 1)
            put(name, fall, 0)

        d = DRIVER_NS
        half = SCHEDULE.period_ns / 2
        wake = next(entry.t_ns for entry in SCHEDULE.events if entry.op == "wake_up") + d

        # FIRE from the third falling edge after WAKE, one cycle a trial, READY one cycle after the last
        falls = [entry.t_ns + half + d for entry in SCHEDULE.cycles if entry.t_ns + half + d > wake]
        edges = falls[2:4 + len(self.decisions)]
        ready = edges[-1] + CONTROLLER_NS
        put("wake", wake, 1)
        pulse("fire", edges[0] + CONTROLLER_NS, edges[-2] + CONTROLLER_NS)
        for step, decision in enumerate(self.decisions):
            if decision:
                pulse("early", edges[step] + half + 3.0, edges[step] + 2 * half + 0.5)
        for bit in range(4):
            put(f"code{bit}", ready, (CODE >> bit) & 1)
        put("ready", ready, 1)

        # inputs at the macro's pins
        moved = replace(SCHEDULE, hold_ns=self.hold_ns)
        for pin, changes in stimulus.input_changes(moved, stimulus.MACRO_PINS).items():
            if pin in ("clk", "wake", "ce"):
                continue
            for t_ns, level in changes:
                put(f"pin_{pin}", t_ns + d, level)

        state = self.q_start
        for entry in SCHEDULE.cycles:
            t_clk = entry.t_ns + d
            pulse("clk", t_clk, t_clk + half)
            if entry.op == "write":
                close = self.wwl_close.get(entry.cycle, WORDLINE_NS)
                pulse(f"wwl{entry.address}", t_clk + WORDLINE_NS, t_clk + half + close)
            elif entry.op == "read":
                lag = self.lags.get(entry.address, default_lag(entry.address))
                pulse("twl", t_clk + WORDLINE_NS, t_clk + half + WORDLINE_NS)
                pulse(f"rwl{entry.address}", t_clk + WORDLINE_NS + lag, t_clk + half + WORDLINE_NS)
                pulse("se", t_clk + SE_NS, t_clk + half)
                for bit in range(16):
                    expected = (entry.data >> bit) & 1
                    if (state >> bit) & 1 != expected and (entry.cycle, bit) not in self.stuck:
                        put(f"q{bit}", t_clk + ACCESS_NS, expected)
                        state ^= 1 << bit

        starts = {f"q{bit}": (self.q_start >> bit) & 1 for bit in range(16)}
        traces = {}
        for name, items in events.items():
            value = starts.get(name, 0)
            times, values = [0.0], [value]
            for t_ns, new in sorted(items):
                if new != value:
                    times += [t_ns - RAMP_NS / 2, t_ns + RAMP_NS / 2]
                    values += [value, new]
                    value = new
            times.append(SCHEDULE.duration_ns + TRAN_TAIL_NS)
            values.append(value)
            traces[name] = (np.array(times), np.array(values, dtype=float) * VDD)
        for name, t_ns, height in self.runts:
            times, values = traces[name]
            level = np.interp(t_ns, times, values)
            spike = [t_ns - 0.2, t_ns, t_ns + 0.2]
            order = np.argsort(np.concatenate([times, spike]), kind="stable")
            times = np.concatenate([times, spike])[order]
            values = np.concatenate([values, [level, height, level]])[order]
            traces[name] = (times, values)

        grid = np.unique(np.round(np.concatenate([times for times, _ in traces.values()]), 6))
        self.grid = grid[(grid >= 0) & (grid <= SCHEDULE.duration_ns + TRAN_TAIL_NS)]
        self.columns = {name: np.interp(self.grid, *trace) for name, trace in traces.items()}
        return self

    def write(self, folder, drop=None):
        names = [name for name in write_hold_figures.COLUMNS if name != drop]
        lines = [" " + " ".join(f"{label:<19}" for label in ["time"] + names)]
        table = np.column_stack([self.grid * 1e-9] + [self.columns[name] for name in names])
        lines += [" " + " ".join(f"{value: .12e}" for value in row) + " " for row in table]
        path = Path(folder) / write_hold_figures.WAVE_FILE
        path.write_text("\n".join(lines) + "\n")
        return path


def write_schedule(folder, schedule=SCHEDULE):
    path = Path(folder) / "schedule.csv"
    path.write_text(schedule.text("test"))
    return path


def run(folder, schedule=None, environ=None):
    schedule = schedule or write_schedule(folder)
    stdout, stderr = io.StringIO(), io.StringIO()
    environ = {"SIGNOFF_VDD": str(VDD)} if environ is None else environ
    status = write_hold_figures.main([str(folder), "--schedule", str(schedule)], environ, stdout, stderr)
    figures = {}
    for line in stdout.getvalue().splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures.setdefault(name, []).append(float(value))
    return status, figures, stderr.getvalue()


def measured(tmp_path, fake=None):
    (fake or FakeBench()).build().write(tmp_path)
    return run(tmp_path)


ALL_BITS = len(READS) * 16


def test_clean_run(tmp_path):
    status, figures, stderr = measured(tmp_path)
    assert status == 0, stderr
    assert len(READS) == 32
    assert figures["bits_correct"] == [ALL_BITS]
    assert figures["bit_errors"] == [0]
    assert figures["hold_ns"][0] == pytest.approx(1.0, abs=1e-3)
    assert figures["wwl_close_ns"][0] == pytest.approx(WORDLINE_NS + 0.4 * RAMP_NS, abs=1e-3)
    assert figures["runt_pct"][0] < 0.1
    assert figures["rwl_lag_ps"][0] == pytest.approx(1000 * default_lag(15), abs=0.5)
    assert figures["latest_row"] == [15]
    assert [figures[f"row{row}_lag_ps"][0] for row in range(16)] == pytest.approx(
        [1000 * default_lag(row) for row in range(16)], abs=0.5
    )
    assert figures["code"] == [CODE]
    assert figures["searches"] == [1]


def test_latest_row_and_negative_lag(tmp_path):
    status, figures, _ = measured(tmp_path, FakeBench(lags={11: 0.4, 3: -0.05}))
    assert status == 0
    assert figures["rwl_lag_ps"][0] == pytest.approx(400.0, abs=0.5)
    assert figures["latest_row"] == [11]
    assert figures["row3_lag_ps"][0] == pytest.approx(-50.0, abs=0.5)


def test_runt_of_known_height(tmp_path):
    fall = READS[5].t_ns + DRIVER_NS + SCHEDULE.period_ns / 2
    fake = FakeBench(runts=[("wwl6", fall + 3.0, 0.243)])
    status, figures, stderr = measured(tmp_path, fake)
    assert status == 0
    assert figures["runt_pct"][0] == pytest.approx(15.0, abs=0.05)
    assert "wwl6" in stderr


def test_runt_in_the_high_phase_does_not_count(tmp_path):
    rise = READS[5].t_ns + DRIVER_NS
    status, figures, _ = measured(tmp_path, FakeBench(runts=[("wwl6", rise + 5.0, 0.8)]))
    assert figures["runt_pct"][0] < 0.1


def test_early_input_change(tmp_path):
    status, figures, _ = measured(tmp_path, FakeBench(hold_ns=0.5))
    assert figures["hold_ns"][0] == pytest.approx(0.5, abs=1e-3)


def test_late_wwl_close(tmp_path):
    write = next(entry for entry in SCHEDULE.cycles if entry.op == "write" and entry.cycle > 42)
    status, figures, _ = measured(tmp_path, FakeBench(wwl_close={write.cycle: 1.25}))
    assert status == 0
    assert figures["wwl_close_ns"][0] == pytest.approx(1.25 + 0.4 * RAMP_NS, abs=1e-3)


def test_written_bit_lost(tmp_path):
    status, figures, stderr = measured(tmp_path, FakeBench(stuck={(READS[20].cycle, 9)}))
    assert status == 0
    assert figures["bit_errors"][0] >= 1
    assert figures["bits_correct"][0] + figures["bit_errors"][0] == ALL_BITS
    assert f"cycle {READS[20].cycle}" in stderr


def fails_cleanly(result, message):
    status, figures, stderr = result
    assert status == 1
    assert figures == {}
    assert message in stderr


def test_missing_wave(tmp_path):
    fails_cleanly(run(tmp_path), "file not found")


def test_missing_wordline_column(tmp_path):
    FakeBench().build().write(tmp_path, drop="rwl3")
    fails_cleanly(run(tmp_path), "missing columns rwl3")


def test_truncated_wave(tmp_path):
    path = FakeBench().build().write(tmp_path)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    fails_cleanly(run(tmp_path), "truncated")


def test_other_schedule_is_refused(tmp_path):
    FakeBench().build().write(tmp_path)
    fails_cleanly(run(tmp_path, schedule=write_schedule(tmp_path, stimulus.energy_schedule())), "CLK rising edges")


def test_garbled_schedule(tmp_path):
    FakeBench().build().write(tmp_path)
    path = write_schedule(tmp_path)
    path.write_text(path.read_text().replace("# hold_ns = 1", "# hold_ns = one"))
    fails_cleanly(run(tmp_path, schedule=path), "bad value")


def test_row_never_read(tmp_path):
    fake = FakeBench().build()
    fake.columns["rwl4"][:] = 0.0
    fake.write(tmp_path)
    status, figures, stderr = run(tmp_path)
    assert status == 1
    assert "rwl_lag_ps" not in figures
    assert "no TWL to RWL delay for rows 4" in stderr


def test_command_line_with_committed_schedule(tmp_path):
    FakeBench().build().write(tmp_path)
    result = subprocess.run(
        [sys.executable, "-m", "levwake.write_hold_figures", str(tmp_path)],
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_VDD": str(VDD)},
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[:2] == [f"bits_correct = {ALL_BITS}", "bit_errors = 0"]


@pytest.mark.parametrize("decisions, in_range", [((1, 0, 0, 1), 1), ((0, 0, 0, 0), 0), ((1, 1, 1, 1), 0)])
def test_search_in_range(tmp_path, decisions, in_range):
    status, figures, stderr = measured(tmp_path, FakeBench(decisions=decisions))
    assert status == 0, stderr
    assert figures["search_in_range"] == [in_range]
