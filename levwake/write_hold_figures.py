import sys
from pathlib import Path

from levwake.figures import NS, Report, add_search_range, check_span, load, run, search_trials, searches
from levwake.macro_figures import BASE_COLUMNS, RWL, WWL, MacroWave, add_wordline_figures, count_bits, hold_times, write_ends
from levwake.schedule import WORD_BITS

WAVE_FILE = "write_hold_wave.txt"
PINS = ["pin_we"] + [f"pin_a{bit}" for bit in range(4)] + [f"pin_d{bit}" for bit in range(WORD_BITS)]
COLUMNS = BASE_COLUMNS + ["twl"] + RWL + WWL + PINS


def measure(signoff_dir, schedule, vdd):
    wave = load(Path(signoff_dir) / WAVE_FILE, COLUMNS)
    check_span(wave, schedule)
    macro = MacroWave(wave, schedule, vdd)
    report = Report()
    report.notes = macro.notes
    count_bits(macro, report)

    # inputs at the macro's pins
    holds = hold_times(macro, PINS, write_ends(macro))
    if holds:
        report.add("hold_ns", min(holds) / NS)
    else:
        report.missing("hold_ns", "no input moved in the low phase after a write")
    add_wordline_figures(macro, report, vdd)

    ready_rises, codes = searches(wave, macro.threshold, macro.first_wake)
    for code in codes:
        report.add("code", code)
    report.add("searches", len(ready_rises))
    add_search_range(report, [search_trials(wave, macro.threshold, macro.wake_rises[macro.wake_rises < ready][-1], ready)
                              for ready in ready_rises])
    return report


def main(argv=None, environ=None, stdout=None, stderr=None):
    return run("levwake.write_hold_figures", "write_hold", measure, argv, environ, stdout, stderr)


if __name__ == "__main__":
    sys.exit(main())
