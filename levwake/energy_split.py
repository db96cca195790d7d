import sys
from pathlib import Path

import numpy as np

from levwake.energy import PJ, READ_PHASE, SKIPPED_READS, energy_per_cycle, read_window
from levwake.figures import InputError, Report, check_span, run
from levwake.waves import Waves, integrate, read_waves

WAVE_FILE = "energy_split_wave.txt"
GROUPS = ["predecoder", "wordline", "colpair", "array", "sense", "sense_flop", "write", "delay_line", "arbiter"]
TIES = "ties"
TOTAL = "total"
SUM_TOLERANCE = 0.01


def column(group):
    return f"i_{group}"


def with_total(wave):
    """The wave with one more column, the sum of every macro supply current."""
    names = [column(group) for group in [TIES] + GROUPS]
    total = np.sum([wave[name] for name in names], axis=0)
    return Waves(wave.path, wave.names + [column(TOTAL)], np.column_stack([wave.data, total]))


def measure(signoff_dir, schedule, vdd):
    wave = read_waves(Path(signoff_dir) / WAVE_FILE, scale="time")
    expected = [column(group) for group in [TIES] + GROUPS]
    if [name.lower() for name in wave.names[1:]] != expected:
        raise InputError(f"{wave.path}: expected columns time {' '.join(expected)}, found {' '.join(wave.names)}")
    check_span(wave, schedule)
    start, stop, cycles = read_window(schedule, READ_PHASE, SKIPPED_READS)
    wave = with_total(wave)

    report = Report()
    groups = {group: energy_per_cycle(wave, column(group), vdd, start, stop, cycles) * PJ for group in GROUPS}
    for group, energy in groups.items():
        report.add(f"energy_{group}_pj", energy)
    total = energy_per_cycle(wave, column(TOTAL), vdd, start, stop, cycles) * PJ
    # the tie-offs draw next to nothing and may deliver as much as they draw, so no sign check here
    ties = -vdd * integrate(wave.time, wave[column(TIES)], start, stop, wave.path) / cycles * PJ
    group_sum = sum(groups.values())
    report.add("energy_ties_pj", ties)
    report.add("energy_sum_pj", group_sum)
    report.add("energy_total_pj", total)

    if abs(group_sum - total) > SUM_TOLERANCE * total:
        report.unmeasured.append(
            f"the groups sum to {group_sum:.4f} pJ and the macro draws {total:.4f} pJ a read, "
            f"more than {SUM_TOLERANCE:.0%} apart, so a block draws from outside its group's supply"
        )
    return report


def main(argv=None, environ=None, stdout=None, stderr=None):
    # same stimulus and schedule as the energy bench
    return run("levwake.energy_split", "energy", measure, argv, environ, stdout, stderr)


if __name__ == "__main__":
    sys.exit(main())
