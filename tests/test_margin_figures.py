import io
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from levwake import margin_figures, stimulus
from levwake.schedule import ROOT

VDD = 1.8
DRIVER_NS = 0.3
SE_NS = 2.5
SCHEDULE = stimulus.margin_schedule()
ZERO = SCHEDULE.reads("selected_zero")[0].t_ns
ONE = SCHEDULE.reads("selected_one")[0].t_ns


def ramp(points, t_ns, old, new, width=0.1):
    points += [(t_ns - width / 2, old), (t_ns + width / 2, new)]


TWL_NS = 1.2
PERIOD_NS = SCHEDULE.period_ns
CLOCK_NS = np.arange(50.0, SCHEDULE.duration_ns - 10, PERIOD_NS)
# the controller sets FIRE on the third falling edge after WAKE, each of the four bit trials takes
# one cycle, and READY rises one cycle after the last
WAKE = next(entry.t_ns for entry in SCHEDULE.events if entry.op == "wake_up")
FIRES = tuple(float(rise) for rise in CLOCK_NS if rise > WAKE + 2 * PERIOD_NS)[:4]
READY_NS = FIRES[-1] + 1.5 * PERIOD_NS + 0.5
# a pulse of FIRE for each trial, as a controller of several cycles a step gives, fits the same rises
PULSE_SPAN = (-7.0, 3.0)


def fire_cycles(fire_form, fires):
    """Clock rises of the fire cycles: one a step, or every cycle from the first trial to the last."""
    if fire_form == "pulse":
        return list(fires)
    return [float(t) for t in CLOCK_NS if fires[0] <= t <= fires[-1]]


def write_wave(folder, zero_at_se=0.675, one_at_se=1.785, ready_ns=READY_NS, se_in_one=True, code=7,
               trip_ns=2.3, column_ns=1.7, q_ns=(3.1, 2.9), q_start=VDD, decisions=(1, 0, 0, 1), fires=FIRES,
               fire_form="steady", fire_span=PULSE_SPAN, fire_twl_ns=TWL_NS, read_twl_ns=TWL_NS,
               earlier_trip_ns=None, read_trip_ns=None, rblr_droops=(0.0, 0.0)):
    traces = {name: [(0.0, 0.0)] for name in margin_figures.COLUMNS}
    ramp(traces["ready"], ready_ns, 0, VDD)
    for bit in range(4):
        if (code >> bit) & 1:
            ramp(traces[f"code{bit}"], ready_ns - 20, 0, VDD)
    for t_ns in (ZERO, ONE):
        if t_ns == ZERO or se_in_one:
            ramp(traces["se"], t_ns + SE_NS, 0, VDD)
            ramp(traces["se"], t_ns + 10.8, VDD, 0)
    traces["rbl"] = [(0.0, VDD)]
    for t_ns, at_se in ((ZERO, zero_at_se), (ONE, one_at_se)):
        traces["rbl"] += [(t_ns + 1.0, VDD), (t_ns + SE_NS, at_se), (t_ns + 10.5, at_se), (t_ns + 11.0, VDD)]

    # clock from 50 ns, 20 ns period
    for rise in CLOCK_NS:
        ramp(traces["clk"], rise, 0, VDD)
        ramp(traces["clk"], rise + 10, VDD, 0)

    # every fire cycle and read raises twl. TRIP rises in the fire cycles, where rblr falls, and only
    # in a read where read_trip_ns says so; the column's output rises in the zero read
    cycles = fire_cycles(fire_form, fires)
    traces["rblr"] = [(0.0, VDD)]
    for t_ns in sorted(cycles + [ZERO, ONE]):
        twl = t_ns + (fire_twl_ns if t_ns in cycles else read_twl_ns)
        ramp(traces["twl"], twl, 0, VDD)
        ramp(traces["twl"], t_ns + 10.6, VDD, 0)
        if t_ns in cycles:
            delay = trip_ns if t_ns == cycles[-1] or earlier_trip_ns is None else earlier_trip_ns
            traces["rblr"] += [(twl + 0.2, VDD), (twl + delay + 1.0, 0.2), (t_ns + 10.5, 0.2), (t_ns + 11.5, VDD)]
        elif read_trip_ns is None:
            droop = rblr_droops[0] if t_ns == ZERO else rblr_droops[1]
            traces["rblr"] += [(twl + 0.2, VDD), (twl + 3.0, VDD - droop), (t_ns + 10.5, VDD - droop),
                               (t_ns + 11.5, VDD)]
            continue
        else:
            delay = read_trip_ns
        ramp(traces["trip"], twl + delay, 0, VDD)
        ramp(traces["trip"], t_ns + 11.2, VDD, 0)
    ramp(traces["so"], ZERO + read_twl_ns + column_ns, 0, VDD)
    ramp(traces["so"], ZERO + 11.2, VDD, 0)

    # q starts at q_start, reads 0 then 1
    traces["q"] = [(0.0, q_start)]
    if q_start > VDD / 2:
        ramp(traces["q"], ZERO + q_ns[0], VDD, 0)
    ramp(traces["q"], ONE + q_ns[1], 0, VDD)

    # each decision is held on early until twl falls after the edge that samples it
    if fire_form == "pulse":
        for t_ns in fires:
            ramp(traces["fire"], t_ns + fire_span[0], 0, VDD)
            ramp(traces["fire"], t_ns + fire_span[1], VDD, 0)
    elif fires:
        # FIRE rises on the falling edge that starts the first trial and falls on the one after the last
        ramp(traces["fire"], fires[0] - 9.7, 0, VDD)
        ramp(traces["fire"], fires[-1] + 10.3, VDD, 0)
    for t_ns, decision in zip(fires, decisions):
        if decision:
            ramp(traces["early"], t_ns + 4, 0, VDD)
            ramp(traces["early"], t_ns + 10.7, VDD, 0)

    end = SCHEDULE.duration_ns
    grid = np.unique(np.round(np.concatenate([[t for t, _ in points] + [end] for points in traces.values()]), 6))
    columns = []
    for name in margin_figures.COLUMNS:
        times, values = zip(*traces[name])
        columns.append(np.interp(grid, times, values))
    table = np.column_stack([grid * 1e-9] + columns)
    lines = [" time " + " ".join(f"v({name})" for name in margin_figures.COLUMNS)]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in table]
    (Path(folder) / margin_figures.WAVE_FILE).write_text("\n".join(lines) + "\n")


def write_trip(folder, trip=0.8, outputs=None):
    inputs = [0.0, trip - 0.1, trip + 0.1, VDD]
    outputs = outputs or [VDD, VDD, 0.0, 0.0]
    lines = [" v-sweep             v(sense_out)       "]
    lines += [f" {x: .12e} {y: .12e}" for x, y in zip(inputs, outputs)]
    (Path(folder) / margin_figures.TRIP_FILE).write_text("\n".join(lines) + "\n")


def run(folder, vdd=VDD):
    schedule = Path(folder) / "schedule.csv"
    schedule.write_text(SCHEDULE.text("test"))
    stdout, stderr = io.StringIO(), io.StringIO()
    status = margin_figures.main(
        [str(folder), "--schedule", str(schedule), "--trip", str(Path(folder) / margin_figures.TRIP_FILE)],
        {"SIGNOFF_VDD": str(vdd)}, stdout, stderr
    )
    figures = {}
    for line in stdout.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        figures.setdefault(name, []).append(float(value))
    return status, figures, stderr.getvalue()


@pytest.mark.parametrize(
    "zero_at_se, one_at_se, trip, zero_gap, one_gap, margin",
    [
        (0.675, 1.785, 0.8, 125.0, 985.0, 125.0),
        (0.55, 0.85, 0.8, 250.0, 50.0, 50.0),
        (0.95, 1.785, 0.8, -150.0, 985.0, -150.0),
        (0.675, 1.785, 0.75, 75.0, 1035.0, 75.0),
    ],
)
def test_gaps(tmp_path, zero_at_se, one_at_se, trip, zero_gap, one_gap, margin):
    write_wave(tmp_path, zero_at_se, one_at_se)
    write_trip(tmp_path, trip)
    status, figures, stderr = run(tmp_path)
    assert status == 0, stderr
    assert figures["trip_mv"][0] == pytest.approx(trip * 1e3, abs=0.01)
    assert figures["zero_gap_mv"][0] == pytest.approx(zero_gap, abs=0.01)
    assert figures["one_gap_mv"][0] == pytest.approx(one_gap, abs=0.01)
    assert figures["margin_mv"][0] == pytest.approx(margin, abs=0.01)
    assert figures["code"] == [7]
    assert list(figures) == ["trip_mv", "zero_gap_mv", "one_gap_mv", "margin_mv", "code", "search_in_range",
                             "reads_wrong", "access_ns", "replica_ratio", "rblr_read_droop_pct"]


def test_trip_point_interpolates(tmp_path):
    write_wave(tmp_path)
    write_trip(tmp_path, 0.8, [VDD, 1.5, 0.0, 0.0])
    status, figures, _ = run(tmp_path)
    assert figures["trip_mv"][0] == pytest.approx(700.0 + 200.0 * 0.6 / 1.5, abs=0.01)


@pytest.mark.parametrize(
    "outputs, message",
    [([VDD, VDD, VDD, VDD], "crosses vdd/2 0 times"), ([VDD, 0.0, VDD, 0.0], "crosses vdd/2 3 times")],
)
def test_trip_point_not_found(tmp_path, outputs, message):
    write_wave(tmp_path)
    write_trip(tmp_path, 0.8, outputs)
    status, figures, stderr = run(tmp_path)
    assert status == 1
    assert list(figures) == ["code", "search_in_range", "reads_wrong", "access_ns", "replica_ratio",
                             "rblr_read_droop_pct"]
    assert message in stderr and "margin_mv not measured" in stderr


def test_ready_low_at_the_zero_read(tmp_path):
    write_wave(tmp_path, ready_ns=ZERO + 10.0)
    write_trip(tmp_path)
    status, figures, stderr = run(tmp_path)
    assert status == 1
    assert "zero_gap_mv" not in figures and "margin_mv" not in figures
    assert figures["one_gap_mv"][0] == pytest.approx(985.0, abs=0.01)
    assert "READY low at the selected_zero read" in stderr


def test_no_sense_enable(tmp_path):
    write_wave(tmp_path, se_in_one=False)
    write_trip(tmp_path)
    status, figures, stderr = run(tmp_path)
    assert status == 1
    assert "one_gap_mv" not in figures
    assert "no SE rise in the selected_one read" in stderr


@pytest.mark.parametrize(
    "damage, message",
    [
        ("no_trip", "margin_trip.txt: file not found"),
        ("no_wave", "margin_wave.txt: file not found"),
        ("truncated", "file truncated"),
        ("garbled", "non-numeric field"),
        ("short", f"before the schedule's {SCHEDULE.duration_ns:.3f} ns"),
        ("no_column", "missing columns rbl"),
    ],
)
def test_bad_inputs(tmp_path, damage, message):
    write_wave(tmp_path)
    write_trip(tmp_path)
    wave = tmp_path / margin_figures.WAVE_FILE
    text = wave.read_text()
    if damage == "no_trip":
        (tmp_path / margin_figures.TRIP_FILE).unlink()
    elif damage == "no_wave":
        wave.unlink()
    elif damage == "truncated":
        wave.write_text(text[:-20])
    elif damage == "garbled":
        wave.write_text(text.replace("e-07", "e-O7", 1))
    elif damage == "short":
        wave.write_text("".join(text.splitlines(keepends=True)[:-3]))
    elif damage == "no_column":
        wave.write_text(text.replace("v(rbl)", "v(rbl2)", 1))
    status, figures, stderr = run(tmp_path)
    assert status == 1
    assert figures == {}
    assert message in stderr and "no figures printed" in stderr


def test_command_line(tmp_path):
    write_wave(tmp_path)
    write_trip(tmp_path)
    result = subprocess.run(
        [sys.executable, "-m", "levwake.margin_figures", str(tmp_path), "--trip",
         str(tmp_path / margin_figures.TRIP_FILE)],
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_VDD": "1.8"},
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[3] == "margin_mv = 125.0000"


@pytest.mark.parametrize("q_ns, access", [((3.1, 2.9), 3.1), ((2.7, 3.8), 3.8)])
def test_access_is_the_slower_read(tmp_path, q_ns, access):
    write_wave(tmp_path, q_ns=q_ns)
    write_trip(tmp_path)
    status, figures, stderr = run(tmp_path)
    assert status == 0, stderr
    assert figures["access_ns"][0] == pytest.approx(access, abs=0.01)


def test_access_skips_a_read_that_q_already_held(tmp_path):
    write_wave(tmp_path, q_ns=(5.0, 2.9), q_start=0.0)
    write_trip(tmp_path)
    status, figures, stderr = run(tmp_path)
    assert status == 0, stderr
    assert figures["access_ns"][0] == pytest.approx(2.9, abs=0.01)


def test_q_unchanged_at_the_end_of_the_read_is_a_wrong_read(tmp_path):
    write_wave(tmp_path, q_ns=(3.1, 30.0))
    write_trip(tmp_path)
    status, figures, stderr = run(tmp_path)
    assert status == 0, stderr
    assert figures["reads_wrong"] == [1]
    assert "access_ns" not in figures
    assert "Q still 0 at the end of the selected_one read" in stderr
    assert figures["replica_ratio"][0] == pytest.approx(2.3 / 1.7, rel=1e-3)


@pytest.mark.parametrize("trip_ns, column_ns, ratio", [(2.3, 1.5, 2.3 / 1.5), (1.9, 2.5, 1.9 / 2.5)])
def test_replica_ratio(tmp_path, trip_ns, column_ns, ratio):
    write_wave(tmp_path, trip_ns=trip_ns, column_ns=column_ns)
    write_trip(tmp_path)
    status, figures, stderr = run(tmp_path)
    assert status == 0, stderr
    assert figures["replica_ratio"][0] == pytest.approx(ratio, rel=1e-3)


@pytest.mark.parametrize("fire_form", ["pulse", "steady"])
def test_replica_ratio_takes_the_last_fire_cycle(tmp_path, fire_form):
    write_wave(tmp_path, fire_form=fire_form, trip_ns=2.6, earlier_trip_ns=3.4, column_ns=1.6)
    write_trip(tmp_path)
    _, figures, stderr = run(tmp_path)
    assert figures["replica_ratio"][0] == pytest.approx(2.6 / 1.6, rel=1e-3), stderr


def test_steady_fire_has_a_fire_cycle_every_clock(tmp_path):
    # FIRE falls one cycle before READY rises, so the trial just before its fall is the last
    write_wave(tmp_path, fire_form="steady", trip_ns=2.0, earlier_trip_ns=3.0, column_ns=1.25)
    write_trip(tmp_path)
    _, figures, stderr = run(tmp_path)
    assert figures["replica_ratio"][0] == pytest.approx(2.0 / 1.25, rel=1e-3), stderr


@pytest.mark.parametrize("fire_twl_ns, read_twl_ns", [(1.0, 1.6), (1.6, 1.0)])
def test_replica_ratio_times_each_cycle_from_its_own_twl(tmp_path, fire_twl_ns, read_twl_ns):
    write_wave(tmp_path, fire_twl_ns=fire_twl_ns, read_twl_ns=read_twl_ns, trip_ns=2.3, column_ns=1.7)
    write_trip(tmp_path)
    status, figures, stderr = run(tmp_path)
    assert status == 0, stderr
    assert figures["replica_ratio"][0] == pytest.approx(2.3 / 1.7, rel=1e-3)


def test_replica_ratio_ignores_trip_in_the_read(tmp_path):
    write_wave(tmp_path, trip_ns=2.3, column_ns=1.7, read_trip_ns=1.0)
    write_trip(tmp_path)
    _, figures, stderr = run(tmp_path)
    assert figures["replica_ratio"][0] == pytest.approx(2.3 / 1.7, rel=1e-3), stderr


# every FIRE pulse rising 0.3 ns after its cycle's TWL, so that no TWL rise comes while FIRE is
# high, and READY rising before the first fire cycle
@pytest.mark.parametrize("changes", [
    dict(fire_form="pulse", fire_span=(TWL_NS + 0.3, 13.0), trip_ns=2.0, column_ns=1.0),
    dict(ready_ns=FIRES[0] - 9.5),
])
def test_no_fire_cycle_before_ready(tmp_path, changes):
    write_wave(tmp_path, **changes)
    write_trip(tmp_path)
    status, figures, stderr = run(tmp_path)
    assert status == 1
    assert "replica_ratio" not in figures
    assert "replica_ratio not measured: no fire cycle before READY rose" in stderr


def test_no_trip_in_the_last_fire_cycle(tmp_path):
    write_wave(tmp_path, trip_ns=25.0, earlier_trip_ns=2.0)
    write_trip(tmp_path)
    status, figures, stderr = run(tmp_path)
    assert status == 1
    assert "no TRIP rise in the search's last fire cycle" in stderr


@pytest.mark.parametrize("droops, percent", [((0.0, 0.0), 0.0), ((0.009, 0.0027), 0.5), ((0.0045, 0.027), 1.5)])
def test_rblr_read_droop(tmp_path, droops, percent):
    # rblr falls to 0.2 V in every fire cycle, which is no read
    write_wave(tmp_path, rblr_droops=droops)
    write_trip(tmp_path)
    status, figures, stderr = run(tmp_path)
    assert status == 0, stderr
    assert figures["rblr_read_droop_pct"][0] == pytest.approx(percent, abs=1e-6)


@pytest.mark.parametrize("decisions, in_range", [((1, 0, 0, 1), 1), ((0, 0, 0, 0), 0), ((1, 1, 1, 1), 0),
                                                 ((0, 1, 1, 1), 1)])
def test_search_in_range(tmp_path, decisions, in_range):
    write_wave(tmp_path, decisions=decisions)
    write_trip(tmp_path)
    status, figures, stderr = run(tmp_path)
    assert status == 0, stderr
    assert figures["search_in_range"] == [in_range]


def test_too_few_fires(tmp_path):
    write_wave(tmp_path, fires=FIRES[:3])
    write_trip(tmp_path)
    status, figures, stderr = run(tmp_path)
    assert status == 1
    assert "search_in_range" not in figures
    assert "a search with 3 FIRE pulses" in stderr


# trip point deck

RUN_HEADER = """* run at ff, 1.98 V, -40 C, res low, cap low
.param MC_MM_SWITCH=1
.include /kit/models_fet.spice
.option seed=7 klu bypass=1
.temp -40.0
.param vdd=1.98
.include cells.spice
.subckt levwake_pd_inv a y vdd vss
.ends levwake_pd_inv
"""


def test_trip_deck_takes_the_run_header(tmp_path):
    (tmp_path / "run.sp").write_text(RUN_HEADER)
    header = margin_figures.run_header(tmp_path / "run.sp")
    assert header == [line.replace("seed=7", "seed=1007") for line in RUN_HEADER.splitlines()[1:6]]
    deck = margin_figures.trip_deck(header, 1.98)
    assert deck.splitlines()[0].startswith("*")
    # the sense inverter alone, with the run's mismatch switch and temperature, a seed of its own
    # and no cells of the slice
    assert "levwake_sense.sp" in deck and "cells.spice" not in deck
    assert ".option seed=1007 klu bypass=1" in deck and ".temp -40.0" in deck
    assert ".param MC_MM_SWITCH=1" in deck
    assert "dc vin 0.4950 1.5840 1m" in deck


@pytest.mark.parametrize("text, message", [
    (RUN_HEADER.replace(".include cells.spice\n", ""), "no '.include cells.spice'"),
    (RUN_HEADER.replace(".temp -40.0\n", ""), "no .temp"),
    (RUN_HEADER.replace(".param vdd=1.98\n", ""), "no vdd parameter"),
    (None, "no run deck"),
])
def test_trip_deck_without_a_header_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "run.sp").write_text(text)
    with pytest.raises(margin_figures.InputError, match=message):
        margin_figures.run_header(tmp_path / "run.sp")


def test_sweep_without_a_run_deck_fails(tmp_path, capsys):
    write_wave(tmp_path)
    write_trip(tmp_path)
    status = margin_figures.main([str(tmp_path)], environ={"SIGNOFF_VDD": "1.8"})
    assert status == 1
    assert "no run deck" in capsys.readouterr().err
