import sys
from pathlib import Path

from levwake.figures import NS, InputError, Report, check_span, run
from levwake.schedule import ScheduleError
from levwake.waves import WaveError, integrate, read_waves

WAVE_FILE = "energy_wave.txt"
READ_PHASE = "energy_read"
SKIPPED_READS = 1
PJ = 1e12


def energy_per_cycle(wave, column, vdd, start, stop, cycles, source_branch=True):
    """Joules drawn from a supply at vdd in the window start to stop (seconds), per cycle.

    With source_branch set the column is an ngspice voltage-source current, which is
    negative while the source delivers power.
    """
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, got {cycles}")
    charge = integrate(wave.time, wave[column], start, stop, wave.path)
    if source_branch:
        charge = -charge
    energy = vdd * charge / cycles
    if energy <= 0:
        raise WaveError(
            f"{wave.path}: the supply delivers {energy:.4g} J a cycle through {column}, "
            "check the sign convention"
        )
    return energy


def read_window(schedule, phase, skip=0):
    """Start and stop (seconds) and count of the whole, back-to-back read cycles of a phase."""
    reads = schedule.reads(phase)[skip:]
    if not reads:
        raise ScheduleError(f"{schedule.path}: no reads in phase {phase} after skipping {skip}")
    for before, after in zip(reads, reads[1:]):
        if after.cycle != before.cycle + 1 or abs(after.t_ns - before.t_ns - schedule.period_ns) > 1e-6:
            raise ScheduleError(f"{schedule.path}: line {after.line}: reads of phase {phase} are not back to back")
    start = reads[0].t_ns * NS
    stop = (reads[-1].t_ns + schedule.period_ns) * NS
    return start, stop, len(reads)


def measure(signoff_dir, schedule, vdd):
    wave = read_waves(Path(signoff_dir) / WAVE_FILE, scale="time")
    if len(wave.names) != 2:
        raise InputError(f"{wave.path}: expected time and one supply current, found {' '.join(wave.names)}")
    check_span(wave, schedule)
    start, stop, cycles = read_window(schedule, READ_PHASE, SKIPPED_READS)
    report = Report()
    report.add("read_pj", energy_per_cycle(wave, wave.names[1], vdd, start, stop, cycles) * PJ)
    return report


def main(argv=None, environ=None, stdout=None, stderr=None):
    return run("levwake.energy", "energy", measure, argv, environ, stdout, stderr)


if __name__ == "__main__":
    sys.exit(main())
