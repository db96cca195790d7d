"""Calibrated cold, read hot: the slice's code held across the junction range, against the model.

Run by signoff as a command bench at the margin corner, from the project's root."""

import sys
from pathlib import Path

from levwake import model
from levwake.figures import InputError
from levwake.margin_figures import WAVE_FILE, bitline_at_sense
from levwake.model_bench import (print_figures, run_command, run_ngspice, simulate_blocks, slice_deck, slice_times,
                                 tag)
from levwake.schedule import default_path, read_schedule
from levwake.waves import read_waves

CALIBRATION_TEMP = -40
MV = 1e3


def read_gaps(folder, vdd, trip):
    """Selected-zero and leaking-one gaps of a slice run to a trip point, as the margin bench takes
    them."""
    schedule = read_schedule(default_path("margin"))
    wave = read_waves(Path(folder) / WAVE_FILE)
    zero = trip - bitline_at_sense(wave, schedule, "selected_zero", vdd / 2)
    one = bitline_at_sense(wave, schedule, "selected_one", vdd / 2) - trip
    return zero, one


def run_slice(settings, folder, temperature=None, held_code=None):
    folder.mkdir(exist_ok=True)
    deck = folder / "slice.sp"
    deck.write_text(slice_deck(settings, folder, temperature=temperature, held_code=held_code))
    run_ngspice(deck, folder)


def measure(settings, stdout):
    folder = Path(settings["SIGNOFF_DIR"])
    vdd = settings["SIGNOFF_VDD"]
    read_temp = settings["SIGNOFF_TEMP"]
    if read_temp <= CALIBRATION_TEMP:
        raise InputError(f"the corner's {read_temp} C is not hotter than the calibration at {CALIBRATION_TEMP} C")

    temperatures, blocks, _, _ = simulate_blocks(settings, folder, line=False)
    cold = model.timing(blocks[CALIBRATION_TEMP])
    hot = model.timing(blocks[read_temp])
    model_code, model_se, model_zero, model_one = model.held_code_read(cold, hot)

    # transistors: the slice searches cold, then reads hot with that code held
    cold_dir = folder / f"slice_{tag(CALIBRATION_TEMP)}"
    run_slice(settings, cold_dir, temperature=CALIBRATION_TEMP)
    code, _ = slice_times(cold_dir, vdd)
    hot_dir = folder / f"slice_{tag(read_temp)}_held"
    run_slice(settings, hot_dir, held_code=code)
    # the trip point comes from the dc deck of the sense inverter alone, as in the margin bench
    zero, one = read_gaps(hot_dir, vdd, hot.v_trip)
    ordered = [blocks[temperature] for temperature in temperatures]
    covered = model.covered_change(temperatures, ordered, CALIBRATION_TEMP)
    guaranteed = model.guaranteed_change(temperatures, ordered)
    whole = max(temperatures) - min(temperatures)

    passed = int(min(zero, one) >= model.MARGIN_LIMIT)
    predicted = int(min(model_zero, model_one) >= model.MARGIN_LIMIT)
    out = [
        ("cold_code", code),
        ("model_cold_code", model_code),
        ("zero_gap_mv", zero * MV),
        ("one_gap_mv", one * MV),
        ("model_zero_gap_mv", model_zero * MV),
        ("model_one_gap_mv", model_one * MV),
        ("zero_gap_error_mv", (model_zero - zero) * MV),
        ("one_gap_error_mv", (model_one - one) * MV),
        ("passed", passed),
        ("model_passed", predicted),
        ("prediction_agrees", int(passed == predicted)),
        ("model_se_ps", model_se / 1e-12),
        ("trip_mv", hot.v_trip * MV),
        # heating that one guard step covers, the whole junction range where it never runs out
        ("covered_rise_k", whole if covered is None else covered),
        ("covered_rise_whole_range", int(covered is None)),
        ("guaranteed_rise_k", whole if guaranteed is None else guaranteed),
        ("guaranteed_rise_whole_range", int(guaranteed is None)),
    ]
    print_figures(out, stdout)


def main(argv=None, environ=None, stdout=None, stderr=None):
    return run_command("levwake.thermal_bench", measure, argv, environ, stdout, stderr)


if __name__ == "__main__":
    sys.exit(main())
