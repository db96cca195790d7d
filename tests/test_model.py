import math

import numpy as np
import pytest

from levwake import model, model_bench

PS = 1e-12
UA = 1e-6
FF = 1e-15


def figures(**changes):
    """Block figures whose line is t_0 + K / (I_base + c I_unit) + t_buf exactly, with
    t_0 = 50 ps, K / I_base = 400 ps, I_unit = I_base / 10 and t_buf = 100 ps."""
    i_unit = 10 * UA
    i_base = model.BASE_UNITS * i_unit
    k = 400 * PS * i_base
    values = dict(
        vdd=1.8, v_trip=0.9, i_cell=100 * UA, i_leak=0.1e-9, i_unit=i_unit,
        c_rbl=25 * FF, c_replica=4 * 1.5 * 25 * FF,
        ramp_code0=50 * PS + k / i_base, ramp_code15=50 * PS + k / (i_base + 15 * i_unit),
        buffer_code0=100 * PS, buffer_code15=100 * PS, read_offset0=0.0, read_offset15=0.0,
        t_wl=100 * PS, t_wl15=100 * PS, drive0=1.0, drive15=1.0, t_wl_column=175 * PS, t_inv=60 * PS,
    )
    values["cell_volts"] = tuple(np.linspace(0, 1.8, 181))
    values["cell_amps"] = tuple(np.full(181, 100 * UA))
    values.update(changes)
    return model.BlockFigures(**values)


def line(code):
    return 50 * PS + 400 * PS * 10 / (10 + code) + 100 * PS


def with_trip(time, **changes):
    """Figures whose replica time t_R is exactly `time`, by the replica's onset."""
    base = figures(**changes)
    shift = time - model.timing(base).replica()
    return figures(**{**changes, "t_wl": base.t_wl + shift, "t_wl15": base.t_wl15 + shift})


def scaled(block, **factors):
    return model.BlockFigures(**{**block.__dict__, **{name: factor * getattr(block, name)
                                                      for name, factor in factors.items()}})


def test_line_follows_its_equation():
    timing = model.timing(figures())
    for code in range(model.CODES):
        assert timing.line(code) == pytest.approx(line(code), rel=1e-12)
    assert timing.t_0 == pytest.approx(50 * PS)
    assert timing.k / timing.i_base == pytest.approx(400 * PS)


def test_replica_follows_its_equation():
    timing = model.timing(figures())
    assert timing.alpha == pytest.approx(1.5)
    assert timing.t_wl == pytest.approx(100 * PS)
    assert timing.replica() == pytest.approx(100 * PS + 1.5 * 25 * FF * 0.9 / (100 * UA) + 60 * PS)


def test_code_comes_out_exactly():
    # TRIP halfway between codes 6 and 7: code 6 is the last late one, less the guard step
    timing = model.timing(with_trip((line(6) + line(7)) / 2))
    assert model.right_code(timing) == 6
    assert model.calibrated_code(timing) == 5
    assert 6 < model.crossing_code(timing) < 7


@pytest.mark.parametrize("trip, right", [(line(0) + PS, -1), (line(15) - PS, 15), (line(3) - PS, 3)])
def test_code_at_the_ends(trip, right):
    timing = model.timing(with_trip(trip))
    assert model.right_code(timing) == right
    assert model.calibrated_code(timing) == max(right - model.GUARD_STEPS, 0)


def test_later_replica_lowers_the_code():
    base = with_trip((line(8) + line(9)) / 2)
    later = model.BlockFigures(**{**base.__dict__, "t_wl": base.t_wl + 50 * PS, "t_wl15": base.t_wl15 + 50 * PS})
    slower_inverter = scaled(base, t_inv=2)
    assert model.right_code(model.timing(later)) < model.right_code(model.timing(base))
    assert model.right_code(model.timing(slower_inverter)) < model.right_code(model.timing(base))


@pytest.mark.parametrize("factors, sign", [
    ({"i_cell": 2.0}, 1),
    ({"c_replica": 0.5}, 1),
    ({"drive0": 0.8, "drive15": 0.8}, -1),
    ({"v_trip": 0.8}, -1),
    ({"i_cell": 0.5}, -1),
])
def test_physical_terms_move_the_code(factors, sign):
    # TRIP follows the cell current, the replica's load and the trip point, so each moves the code
    base = with_trip((line(7) + line(8)) / 2)
    right = model.right_code(model.timing(base))
    moved = model.right_code(model.timing(scaled(base, **factors)))
    assert (moved - right) * sign > 0


def test_discharge_follows_its_equation():
    base = figures()
    heavy = model.timing(scaled(base, c_replica=2))
    timing = model.timing(base)
    assert heavy.alpha == pytest.approx(2 * timing.alpha)
    assert heavy.replica() - timing.replica() == pytest.approx(timing.discharge())
    assert timing.discharge() == pytest.approx(1.5 * 25 * FF * 0.9 / (100 * UA))


def test_replica_follows_the_code_between_its_end_codes():
    # TRIP 20 ps later at code 15 than at code 0, and in between as the ramp's time
    base = figures()
    loaded = model.timing(figures(t_wl15=base.t_wl + 20 * PS))
    assert loaded.replica(15) - loaded.replica(0) == pytest.approx(20 * PS)
    share = (line(7) - line(0)) / (line(15) - line(0))
    assert loaded.replica(7) - loaded.replica(0) == pytest.approx(share * 20 * PS)
    # a TRIP that moves later with the code lowers the right code
    trip = (line(8) + line(9)) / 2
    flat = model.timing(with_trip(trip))
    moving = with_trip(trip)
    moving = model.timing(model.BlockFigures(**{**moving.__dict__, "t_wl15": moving.t_wl15 + 40 * PS}))
    assert model.right_code(moving) < model.right_code(flat)


def test_weaker_drive_at_high_codes_slows_the_replica():
    timing = model.timing(figures(drive15=0.9))
    assert timing.replica(0) == pytest.approx(model.timing(figures()).replica(0))
    assert timing.discharge(15) == pytest.approx(timing.discharge(0) / 0.9)


def test_margin_is_se_less_trip():
    timing = model.timing(with_trip((line(6) + line(7)) / 2))
    right = model.right_code(timing)
    assert timing.margin(right) > 0 > timing.margin(right + 1)
    assert timing.margin(right) == pytest.approx((line(6) - line(7)) / 2)


def test_read_adds_its_offset_to_the_fire_cycle():
    timing = model.timing(figures(read_offset0=10 * PS, read_offset15=4 * PS))
    assert timing.read_line(0) - timing.line(0) == pytest.approx(10 * PS)
    assert timing.read_line(15) - timing.line(15) == pytest.approx(4 * PS)
    # the search judges fire cycles, so the offset leaves the code alone
    assert model.right_code(timing) == model.right_code(model.timing(figures()))


@pytest.mark.parametrize("drive", [0.3, 2.0, float("nan")])
def test_drive_far_from_its_dc_current_fails(drive):
    with pytest.raises(model.ModelError):
        figures(drive15=drive)


def test_droop_and_gaps():
    timing = model.timing(figures())
    t = 500 * PS
    assert timing.droop(t) == pytest.approx(15 * 0.1e-9 * t / (25 * FF))
    zero, one = timing.gaps(t)
    assert one == pytest.approx(1.8 - timing.droop(t) - 0.9)
    bitline = 1.8 - 100 * UA * (t - timing.t_wl_column) / (25 * FF)
    assert zero == pytest.approx(0.9 - bitline)


def test_buffer_follows_the_ramp():
    timing = model.timing(figures(buffer_code15=60 * PS))
    assert timing.buffer(0) == pytest.approx(100 * PS)
    assert timing.buffer(15) == pytest.approx(60 * PS)
    assert 60 * PS < timing.buffer(7) < 100 * PS


@pytest.mark.parametrize("field, value", [
    ("i_cell", float("nan")), ("c_rbl", "25f"), ("i_unit", -1e-6), ("vdd", None), ("c_replica", 0.0),
])
def test_garbled_figures_fail(field, value):
    with pytest.raises(model.ModelError):
        figures(**{field: value})


def test_trip_point_outside_supply_fails():
    with pytest.raises(model.ModelError):
        figures(v_trip=1.9)


def test_line_that_does_not_starve_fails():
    with pytest.raises(model.ModelError):
        figures(ramp_code15=figures().ramp_code0)


def test_missing_figure_fails():
    values = dict(figures().__dict__)
    del values["t_inv"]
    with pytest.raises(TypeError):
        model.BlockFigures(**values)


def thermal_pair(codes_per_kelvin):
    """Figures at 0 and 100 C whose crossing code moves linearly with temperature."""
    cold = with_trip((line(8) + line(9)) / 2)
    start = model.crossing_code(model.timing(cold))
    target = start + 100 * codes_per_kelvin
    hot = with_trip(model.timing(cold).line(target))
    return [0.0, 100.0], [cold, hot]


def test_interpolation_is_linear_in_temperature():
    temps, blocks = thermal_pair(-0.02)
    middle = model.interpolate(temps, blocks, 25.0)
    assert middle.t_wl == pytest.approx(0.75 * blocks[0].t_wl + 0.25 * blocks[1].t_wl)


def test_interpolation_outside_range_fails():
    temps, blocks = thermal_pair(-0.02)
    with pytest.raises(model.ModelError):
        model.interpolate(temps, blocks, 101.0)
    with pytest.raises(model.ModelError):
        model.interpolate([0.0, 0.0], blocks, 0.0)


def test_local_rise():
    assert model.local_rise(30.0, 0.5) == pytest.approx(15.0)
    with pytest.raises(model.ModelError):
        model.local_rise("thirty", 0.5)


def test_drift_and_covered_rise():
    # the crossing code falls by 0.02 a kelvin, so one guard step covers about 50 K of heating
    temps, blocks = thermal_pair(-0.02)
    drift = model.drift_per_kelvin(temps, blocks, 50.0)
    assert drift < 0
    rise = model.covered_change(temps, blocks, 0.0, direction=1)
    assert rise is not None and 35 < rise < 65
    assert model.covered_change(temps, blocks, 100.0, direction=-1) is None


def test_rising_code_leaves_heating_covered():
    temps, blocks = thermal_pair(0.02)
    assert model.covered_change(temps, blocks, 0.0, direction=1) is None
    fall = model.covered_change(temps, blocks, 100.0, direction=-1)
    assert fall is not None and 35 < fall < 65


def test_drift_between_wakes_follows_stage_power():
    temps, blocks = thermal_pair(-0.02)
    drift = model.drift_between_wakes(temps, blocks, 20.0, r_th=40.0, p_before=0.1, p_after=0.6)
    # 20 K of extra heating
    assert drift == pytest.approx(20 * model.drift_per_kelvin(temps, blocks, 40.0), rel=0.1)
    assert drift < 0


def test_held_code_read():
    temps, blocks = thermal_pair(-0.02)
    cold, hot = model.timing(blocks[0]), model.timing(blocks[1])
    held, t_se, zero, one = model.held_code_read(cold, hot)
    assert held == model.calibrated_code(cold)
    assert t_se == pytest.approx(hot.read_line(held))
    assert (zero, one) == pytest.approx(hot.gaps(t_se))


# readers of the block simulations

def write_sweep(path, volts, values, name="i(vbl)"):
    lines = [f" v-sweep {name}"] + [f" {v:.9e} {a:.9e}" for v, a in zip(volts, values)]
    path.write_text("\n".join(lines) + "\n")


def test_effective_current_of_a_resistor(tmp_path):
    volts = np.linspace(0, 1.8, 181)
    conductance = 1e-4
    write_sweep(tmp_path / "cell.txt", volts, -conductance * volts)
    current = model_bench.effective_current(tmp_path / "cell.txt", 0.9, 1.8)
    assert current == pytest.approx(conductance * 0.9 / math.log(2), rel=1e-3)


def test_effective_current_of_a_constant_source(tmp_path):
    volts = np.linspace(0, 1.8, 181)
    write_sweep(tmp_path / "unit.txt", volts, np.full_like(volts, 3e-5))
    assert model_bench.effective_current(tmp_path / "unit.txt", 0.5, 1.5) == pytest.approx(3e-5)


def test_effective_current_without_points_fails(tmp_path):
    write_sweep(tmp_path / "short.txt", [0.0, 0.1, 0.2], [1e-5, 1e-5, 1e-5])
    with pytest.raises(model_bench.BenchError):
        model_bench.effective_current(tmp_path / "short.txt", 0.9, 1.8)


def test_trip_point_of_a_transfer_curve(tmp_path):
    volts = np.linspace(0.3, 1.5, 601)
    write_sweep(tmp_path / "trip.txt", volts, 1.8 / (1 + np.exp((volts - 0.85) / 0.02)), name="v(sout)")
    assert model_bench.trip_point(tmp_path / "trip.txt", 1.8) == pytest.approx(0.85, abs=1e-3)


def test_garbled_sweep_fails(tmp_path):
    (tmp_path / "trip.txt").write_text(" v-sweep v(sout)\n 0.1 1.8\n 0.2 x\n")
    with pytest.raises(Exception):
        model_bench.trip_point(tmp_path / "trip.txt", 1.8)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(Exception):
        model_bench.trip_point(tmp_path / "absent.txt", 1.8)


def test_printed_capacitances():
    text = "noise\ncap_rbl_p25_0 = 2.5e-14\ncap_rblr_p25_0 = 1.4e-13\n"
    values = model_bench.printed_values(text)
    assert values == {"cap_rbl_p25_0": 2.5e-14, "cap_rblr_p25_0": 1.4e-13}
    with pytest.raises(model_bench.BenchError):
        model_bench.mean_capacitance(values, "rbl", "p25")


def test_interpolation_error_of_an_exact_line():
    delays = [line(code) for code in range(model.CODES)]
    assert model_bench.line_interpolation_error(delays) == pytest.approx(0, abs=1e-12)
    delays[8] *= 1.05
    assert model_bench.line_interpolation_error(delays) == pytest.approx(0.05 / 1.05, rel=1e-6)


def test_command_benches_fail_without_signoff(capsys):
    from levwake import thermal_bench

    assert model_bench.main([], environ={}) == 1
    assert thermal_bench.main([], environ={}) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_command_bench_fails_on_a_garbled_supply(tmp_path):
    environ = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8V",
               "SIGNOFF_TEMP": "25", "SIGNOFF_CORNER": "tt", "PDK_ROOT": "/nokit"}
    assert model_bench.main([], environ=environ) == 1


def test_bitline_follows_the_cell_curve():
    # a cell that acts as a conductance discharges its bitline exponentially
    volts = np.linspace(0.01, 1.8, 400)
    conductance = 100 * UA / 1.8
    timing = model.timing(figures(cell_volts=tuple(volts), cell_amps=tuple(conductance * volts)))
    t = timing.t_wl_column + 300 * PS
    expected = 1.8 * math.exp(-conductance * 300 * PS / (25 * FF))
    assert timing.column_bitline(t) == pytest.approx(expected, rel=2e-3)
    assert timing.column_bitline(timing.t_wl_column - PS) == 1.8


@pytest.mark.parametrize("volts, amps", [
    ((0.0, 0.5, 1.0), (1e-5, 1e-5, 1e-5)),
    (tuple(np.linspace(1.8, 0, 10)), tuple(np.full(10, 1e-5))),
    (tuple(np.linspace(0, 1.8, 10)), tuple([float("nan")] * 10)),
])
def test_garbled_cell_curve_fails(volts, amps):
    with pytest.raises(model.ModelError):
        figures(cell_volts=volts, cell_amps=amps)


def test_guaranteed_rise_takes_the_worst_calibration():
    temps, blocks = thermal_pair(-0.02)
    # the code falls at the same rate everywhere, so every start runs out after about 50 K
    rise = model.guaranteed_change(temps, blocks, direction=1)
    assert rise is not None and 35 < rise < 65
    # cooling never runs out when the code falls with heating
    assert model.guaranteed_change(temps, blocks, direction=-1) is None


# readers of the timing-path decks

NS = 1e-9


def write_wave(path, time, columns):
    names = " ".join(columns)
    rows = zip(time, *columns.values())
    path.write_text(f" time {names}\n" + "".join(" ".join(f"{x:.12e}" for x in row) + "\n" for row in rows))


def edge(time, start, width, low=0.0, high=1.8):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def held_read(time, onset, drive=1.0, i_firing=400 * UA, i_column=100 * UA):
    """A read with both bitlines held: TWL and RWL rise from 6.0 ns over 100 ps, the firing
    cells conduct `drive` times their DC current as a step at `onset`, and row 0 at 6.12 ns."""
    return {
        "twl": edge(time, 6.0 * NS, 0.1 * NS),
        "rwl0": edge(time, 6.0 * NS, 0.1 * NS),
        "xdl.ramp": 1.8 - edge(time, 6.2 * NS, 0.5 * NS),
        "xarb.sed": edge(time, 6.6 * NS, 0.02 * NS),
        "i(vhold_rbl)": -i_column * (time > 6.12 * NS),
        "i(vhold_rblr)": -drive * i_firing * (time > onset),
    }


def test_held_read_onsets(tmp_path):
    time = np.linspace(0, 10 * NS, 10001)
    write_wave(tmp_path / "read.txt", time, held_read(time, 6.08 * NS))
    held = model_bench.held_times(tmp_path / "read.txt", 1.8, 400 * UA, 100 * UA, 300 * PS)
    # TWL is at half VDD at 6.05 ns
    assert held["t_wl"] == pytest.approx(30 * PS, abs=0.5 * PS)
    assert held["t_wl_column"] == pytest.approx(70 * PS, abs=0.5 * PS)
    assert held["drive"] == pytest.approx(1.0, rel=1e-3)
    assert held["se"] == pytest.approx(560 * PS, abs=0.5 * PS)


def test_held_read_drive_is_taken_against_the_dc_current(tmp_path):
    time = np.linspace(0, 10 * NS, 10001)
    write_wave(tmp_path / "read.txt", time, held_read(time, 6.08 * NS, drive=0.8))
    held = model_bench.held_times(tmp_path / "read.txt", 1.8, 400 * UA, 100 * UA, 300 * PS)
    assert held["drive"] == pytest.approx(0.8, rel=1e-3)
    # the onset is counted against the settled current, so a weaker step starts where it did
    assert held["t_wl"] == pytest.approx(30 * PS, abs=0.5 * PS)


def test_column_onset_and_se_come_from_the_read_with_the_cells_off(tmp_path):
    time = np.linspace(0, 10 * NS, 10001)
    write_wave(tmp_path / "held.txt", time, held_read(time, 6.08 * NS))
    # the plain read's TWL rises 40 ps later, row 0 10 ps after it, SE 550 ps after it
    plain = held_read(time - 40e-12, 1e-6)
    plain["rwl0"] = edge(time, 6.05 * NS, 0.1 * NS)
    plain["xarb.sed"] = edge(time, 6.63 * NS, 0.02 * NS)
    plain["i(vhold_rbl)"] = -100 * UA * (time > 6.16 * NS)
    write_wave(tmp_path / "read.txt", time, plain)
    held = model_bench.held_times(tmp_path / "held.txt", 1.8, 400 * UA, 100 * UA, 300 * PS,
                                  read_path=tmp_path / "read.txt")
    assert held["t_wl"] == pytest.approx(30 * PS, abs=0.5 * PS)
    assert held["drive"] == pytest.approx(1.0, rel=1e-3)
    # TWL is at half VDD at 6.09 ns in the plain read
    assert held["t_wl_column"] == pytest.approx(70 * PS, abs=0.5 * PS)
    assert held["se"] == pytest.approx(550 * PS, abs=0.5 * PS)


def test_unsettled_bitline_is_refused(tmp_path):
    # a failed operating point left rblr at 0.1 V, and the clock's settling did not restore it
    time = np.linspace(0, 10 * NS, 10001)
    columns = {
        "twl": edge(time, 6.0 * NS, 0.1 * NS),
        "xdl.ramp": 1.8 - edge(time, 6.2 * NS, 0.5 * NS),
        "se": edge(time, 6.6 * NS, 0.02 * NS),
        "xarb.sed": edge(time, 6.6 * NS, 0.02 * NS),
        "rblr": np.full_like(time, 0.1),
        "trip": edge(time, 6.5 * NS, 0.02 * NS),
        "xarb.tripd": edge(time, 6.5 * NS, 0.02 * NS),
        "rbl": np.full_like(time, 1.8),
        "early": np.zeros_like(time),
    }
    write_wave(tmp_path / "fire.txt", time, columns)
    with pytest.raises(model_bench.BenchError, match="not precharged"):
        model_bench.path_times(tmp_path / "fire.txt", 1.8, 0.9)

    # within 1% of VDD it passes, and one step below it does not
    columns["rblr"] = edge(time, 6.2 * NS, 0.4 * NS, low=1.8 - 0.0179, high=0.0)
    write_wave(tmp_path / "fire.txt", time, columns)
    assert model_bench.path_times(tmp_path / "fire.txt", 1.8, 0.9)["trip"] == pytest.approx(460 * PS, abs=PS)
    columns["rblr"] = np.minimum(columns["rblr"], 1.8 * 0.989)
    write_wave(tmp_path / "fire.txt", time, columns)
    with pytest.raises(model_bench.BenchError, match="rblr"):
        model_bench.path_times(tmp_path / "fire.txt", 1.8, 0.9)


def test_inverter_delay(tmp_path):
    time = np.linspace(0, 10 * NS, 10001)
    rblr = 1.8 - edge(time, 6.0 * NS, 1.8 * NS)
    # rblr reaches 0.9 V at 6.9 ns and TRIP follows 40 ps later
    columns = {"rblr": rblr, "xarb.tripd": edge(time, 6.93 * NS, 0.02 * NS)}
    write_wave(tmp_path / "inverter.txt", time, columns)
    assert model_bench.inverter_delay(tmp_path / "inverter.txt", 1.8, 0.9) == pytest.approx(40 * PS, abs=0.5 * PS)

    columns["xarb.tripd"] = edge(time, 6.8 * NS, 0.02 * NS)
    write_wave(tmp_path / "inverter.txt", time, columns)
    with pytest.raises(model_bench.BenchError, match="before rblr"):
        model_bench.inverter_delay(tmp_path / "inverter.txt", 1.8, 0.9)


def test_replica_capacitance_from_the_discharge(tmp_path):
    # a constant 400 uA takes 200 fF from 1.8 V to 0.9 V in 450 ps
    time = np.linspace(0, 10 * NS, 10001)
    rblr = np.where(time > 6.0 * NS, np.maximum(1.8 - 400 * UA * (time - 6.0 * NS) / (200 * FF), 0.0), 1.8)
    write_wave(tmp_path / "inverter.txt", time, {"rblr": rblr, "xarb.tripd": edge(time, 6.5 * NS, 0.02 * NS)})
    capacitance = model_bench.replica_capacitance(tmp_path / "inverter.txt", 1.8, 0.9, 400 * UA)
    assert capacitance == pytest.approx(200 * FF, rel=2e-3)


def write_gate_table(path, amps, vdd=1.8, gates=np.linspace(0.54, 1.8, 8)):
    """A nested sweep as ngspice writes it: the bitline inner, one block a gate voltage."""
    bitline = np.linspace(0, vdd, 19)
    rows = [(volts, -amps(volts, gate), gate) for gate in gates for volts in bitline]
    path.write_text(" v-sweep i(vbl) v(crwl)\n" + "".join(" ".join(f"{x:.12e}" for x in row) + "\n" for row in rows))


def test_gate_table_and_bitline_share(tmp_path):
    # a cell that acts as a conductance proportional to its gate voltage
    write_gate_table(tmp_path / "gate.txt", lambda volts, gate: 1e-4 * gate * volts)
    table = model_bench.gate_table(tmp_path / "gate.txt", 1.8)
    assert table[2].shape == (8, 19)
    assert model_bench.bitline_share(table, 0.9, 1.2) == pytest.approx(0.5)
    assert model_bench.bitline_share(table, 0.9, 0.1) == pytest.approx(0.5)


def test_garbled_gate_table_fails(tmp_path):
    write_gate_table(tmp_path / "gate.txt", lambda volts, gate: 1e-4 * volts)
    lines = (tmp_path / "gate.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-3]) + "\n")
    with pytest.raises(model_bench.BenchError, match="grid"):
        model_bench.gate_table(tmp_path / "short.txt", 1.8)
    write_gate_table(tmp_path / "low.txt", lambda volts, gate: 1e-4 * volts, gates=np.linspace(0.54, 1.5, 8))
    with pytest.raises(model_bench.BenchError, match="vdd"):
        model_bench.gate_table(tmp_path / "low.txt", 1.8)


def flat_capacitance(value):
    return np.array([1.9, 0.0]), np.array([value, value])


def test_replica_crossing_of_a_step(tmp_path):
    time = np.linspace(0, 10 * NS, 10001)
    write_wave(tmp_path / "read.txt", time, held_read(time, 6.08 * NS))
    write_gate_table(tmp_path / "gate.txt", lambda volts, gate: 1e-4 * np.ones_like(volts))
    table = model_bench.gate_table(tmp_path / "gate.txt", 1.8)
    # 400 uA takes 200 fF through 0.9 V in 450 ps, from 30 ps after TWL at half VDD
    crossing = model_bench.replica_crossing(tmp_path / "read.txt", table, 1.8, 0.9, flat_capacitance(200 * FF))
    assert crossing == pytest.approx(480 * PS, abs=1.5 * PS)


def test_partly_on_cell_discharges_sooner(tmp_path):
    # the same current at vdd, but a fully-on cell's current falls with the bitline and a cell
    # whose gate is low hardly does
    time = np.linspace(0, 10 * NS, 10001)
    write_gate_table(tmp_path / "gate.txt", lambda volts, gate: 1e-4 * (volts / 1.8) ** (gate / 1.8))
    table = model_bench.gate_table(tmp_path / "gate.txt", 1.8)
    crossings = []
    for level in (1.8, 1.0):
        columns = held_read(time, 6.08 * NS)
        columns["twl"] = np.minimum(columns["twl"], level)
        write_wave(tmp_path / "read.txt", time, columns)
        crossings.append(model_bench.replica_crossing(tmp_path / "read.txt", table, 1.8, 0.9, flat_capacitance(200 * FF)))
    assert crossings[1] < crossings[0] - 20 * PS


def test_discharge_capacitance_follows_the_slope(tmp_path):
    time = np.linspace(0, 10 * NS, 10001)
    rblr = np.where(time > 6.0 * NS, np.maximum(1.8 - 400 * UA * (time - 6.0 * NS) / (200 * FF), 0.0), 1.8)
    write_wave(tmp_path / "inverter.txt", time, {"rblr": rblr})
    volts, caps = model_bench.discharge_capacitance(tmp_path / "inverter.txt", np.array([0.0, 1.8]),
                                                    np.array([400 * UA, 400 * UA]), 1.8, 0.9)
    inside = volts < 1.79
    assert np.all(np.diff(volts) < 0)
    assert caps[inside] == pytest.approx(np.full(inside.sum(), 200 * FF), rel=1e-3)


def test_tie_inside_the_model_error():
    # TRIP half way between the line at codes 6 and 7, so SE less TRIP is +-(line(6) - line(7)) / 2
    timing = model.timing(with_trip((line(6) + line(7)) / 2))
    half_step = (line(6) - line(7)) / 2
    exact = {"trip0": timing.replica(0), "trip15": timing.replica(15)}
    figures, difference = model_bench.point_figures(timing, exact, 0.0, 5, line(5), "")
    values = dict(figures)
    assert values["model_code"] == 5 and difference == 0
    assert values["se_minus_trip_ps"] == pytest.approx(half_step / PS)
    assert values["se_minus_trip_next_ps"] == pytest.approx(-half_step / PS)
    assert values["tie"] == 0

    # a TRIP error larger than half a step, at either end code, makes the decision a tie
    for key in ("trip0", "trip15"):
        off = {**exact, key: exact[key] + 1.2 * half_step}
        values = dict(model_bench.point_figures(timing, off, 0.0, 4, line(4), "_opposite")[0])
        assert values["tie_opposite"] == 1
        assert values["trip_error_ps_opposite"] == pytest.approx(1.2 * half_step / PS)

    # so does the line's interpolation error, taken as a share of SE
    values = dict(model_bench.point_figures(timing, exact, 1.2 * half_step / line(6), 5, line(5), "")[0])
    assert values["tie"] == 1
    assert values["model_error_ps"] == pytest.approx(1.2 * half_step / PS)
