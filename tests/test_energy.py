import io
from pathlib import Path

import numpy as np
import pytest

from levwake import energy, stimulus
from levwake.schedule import ScheduleError
from levwake.waves import WaveError, read_waves

VDD = 1.8
SCHEDULE = stimulus.energy_schedule()


def write_current(folder, pulses_pc=None, base_ma=1.0, sign=-1.0, names=("time", "i(vdd)")):
    """Supply current: a steady base plus a 1 ns triangle after every rising edge."""
    times = [0.0]
    values = [base_ma * 1e-3]
    for index, entry in enumerate(SCHEDULE.cycles):
        charge = (pulses_pc or {}).get(entry.cycle, 1.0) * 1e-12
        peak = 2 * charge / 1e-9
        start = entry.t_ns + 0.5
        times += [start, start + 0.5, start + 1.0]
        values += [base_ma * 1e-3, base_ma * 1e-3 + peak, base_ma * 1e-3]
    times.append(SCHEDULE.duration_ns)
    values.append(base_ma * 1e-3)
    rows = [[t * 1e-9, sign * value] + [0.0] * (len(names) - 2) for t, value in zip(times, values)]
    path = Path(folder) / energy.WAVE_FILE
    lines = [" " + " ".join(names)] + [" ".join(f"{value: .12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_window():
    start, stop, cycles = energy.read_window(SCHEDULE, "energy_read", skip=1)
    first = SCHEDULE.reads("energy_read")[1].t_ns
    assert (start, stop, cycles) == pytest.approx((first * 1e-9, (first + 7 * 20) * 1e-9, 7))


def test_energy_per_cycle(tmp_path):
    wave = read_waves(write_current(tmp_path))
    start, stop, cycles = energy.read_window(SCHEDULE, "energy_read", skip=1)
    joules = energy.energy_per_cycle(wave, "i(vdd)", VDD, start, stop, cycles)
    assert joules == pytest.approx(VDD * (1e-3 * 20e-9 + 1e-12), rel=1e-9)


def test_unequal_cycles_average(tmp_path):
    reads = [entry.cycle for entry in SCHEDULE.reads("energy_read")][1:]
    pulses = {cycle: 1.0 + 0.5 * number for number, cycle in enumerate(reads)}
    wave = read_waves(write_current(tmp_path, pulses, base_ma=0.0))
    start, stop, cycles = energy.read_window(SCHEDULE, "energy_read", skip=1)
    joules = energy.energy_per_cycle(wave, "i(vdd)", VDD, start, stop, cycles)
    assert joules == pytest.approx(VDD * np.mean(list(pulses.values())) * 1e-12, rel=1e-9)


def test_current_drawn_as_positive(tmp_path):
    wave = read_waves(write_current(tmp_path, sign=1.0))
    start, stop, cycles = energy.read_window(SCHEDULE, "energy_read")
    joules = energy.energy_per_cycle(wave, "i(vdd)", VDD, start, stop, cycles, source_branch=False)
    assert joules == pytest.approx(VDD * 2.1e-11, rel=1e-9)
    with pytest.raises(WaveError, match="sign convention"):
        energy.energy_per_cycle(wave, "i(vdd)", VDD, start, stop, cycles)


def test_bad_window(tmp_path):
    wave = read_waves(write_current(tmp_path))
    with pytest.raises(WaveError, match="outside"):
        energy.energy_per_cycle(wave, "i(vdd)", VDD, 700e-9, 900e-9, 10)
    with pytest.raises(ValueError, match="at least 1"):
        energy.energy_per_cycle(wave, "i(vdd)", VDD, 600e-9, 700e-9, 0)
    with pytest.raises(WaveError, match="no column"):
        energy.energy_per_cycle(wave, "i(vss)", VDD, 600e-9, 700e-9, 5)


def test_reads_not_back_to_back():
    schedule = stimulus.macro_schedule()
    assert energy.read_window(schedule, "checker_read")[2] == 16
    gap = schedule.reads("checker_read")[5].cycle
    schedule.entries = [entry for entry in schedule.entries if entry.cycle != gap]
    with pytest.raises(ScheduleError, match="not back to back"):
        energy.read_window(schedule, "checker_read")
    with pytest.raises(ScheduleError, match="no reads"):
        energy.read_window(schedule, "energy_read")


def run(folder):
    schedule = Path(folder) / "schedule.csv"
    schedule.write_text(SCHEDULE.text("test"))
    stdout, stderr = io.StringIO(), io.StringIO()
    status = energy.main([str(folder), "--schedule", str(schedule)], {"SIGNOFF_VDD": "1.8"}, stdout, stderr)
    return status, stdout.getvalue(), stderr.getvalue()


def test_command(tmp_path):
    write_current(tmp_path)
    assert run(tmp_path)[:2] == (0, "read_pj = 37.8000\n")


def test_command_rejects_extra_columns(tmp_path):
    write_current(tmp_path, names=("time", "i(vdd)", "v(q0)"))
    status, stdout, stderr = run(tmp_path)
    assert (status, stdout) == (1, "")
    assert "one supply current" in stderr
