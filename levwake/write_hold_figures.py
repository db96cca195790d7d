import sys
from pathlib import Path

from levwake.figures import NS, Report, add_search_range, check_span, load, run, search_trials, searches
from levwake.macro_figures import COLUMNS as MACRO_COLUMNS
from levwake.macro_figures import MacroWave, count_bits
from levwake.schedule import ROWS, WORD_BITS
from levwake.waves import WaveError, crossings, falling
from levwake.wordlines import LOW_FRACTION, highest_runt, rwl_lags

WAVE_FILE = "write_hold_wave.txt"
RWL = [f"rwl{row}" for row in range(ROWS)]
WWL = [f"wwl{row}" for row in range(ROWS)]
PINS = ["pin_we"] + [f"pin_a{bit}" for bit in range(4)] + [f"pin_d{bit}" for bit in range(WORD_BITS)]
COLUMNS = MACRO_COLUMNS + ["twl"] + RWL + WWL + PINS
PS = 1e-12


def write_ends(macro):
    """(entry, falling CLK edge) of every write whose clock falls inside the data."""
    falls = falling(macro.time, macro.wave["clk"], macro.threshold)
    ends = []
    for index, entry in enumerate(macro.cycles):
        if entry.op != "write":
            continue
        start, _ = macro.window(index)
        later = falls[falls > start]
        if len(later):
            ends.append((entry, later[0]))
    return ends


def hold_times(macro):
    """Time from the falling edge that ends each write to the first move of WE, A or D."""
    moves = [crossings(macro.time, macro.wave[pin], macro.threshold)[0] for pin in PINS]
    holds = []
    for _, fall in write_ends(macro):
        stop = fall + macro.schedule.period_ns / 2 * NS
        first = min(times[(times > fall) & (times < stop)].min(initial=stop) for times in moves)
        if first < stop:
            holds.append(first - fall)
    return holds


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


def measure(signoff_dir, schedule, vdd):
    wave = load(Path(signoff_dir) / WAVE_FILE, COLUMNS)
    check_span(wave, schedule)
    macro = MacroWave(wave, schedule, vdd)
    report = Report()
    report.notes = macro.notes
    count_bits(macro, report)

    # inputs at the macro's pins
    holds = hold_times(macro)
    if holds:
        report.add("hold_ns", min(holds) / NS)
    else:
        report.missing("hold_ns", "no input moved in the low phase after a write")
    closes = wwl_close_times(macro, vdd)
    if closes:
        report.add("wwl_close_ns", max(closes) / NS)
    else:
        report.missing("wwl_close_ns", "no write in the data")

    # wordline runts in the low phase
    lines = {name: wave[name] for name in ["twl"] + RWL + WWL}
    runt = highest_runt(wave.time, wave["clk"], lines, vdd)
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
