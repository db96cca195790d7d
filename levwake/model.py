"""Timing model of the replica race, the delay line and the leaking one, with thermal coupling.

Delay line      t_DL(c) = t_0 + K / (I_base + c I_unit) + t_buf(c)
Replica         t_R(c)  = t_WL(c) + alpha C_RBL (VDD - V_trip) / (d(c) I_cell) + t_inv
Column          t_col   = t_WL,col + C_RBL (VDD - V_trip) / I_cell
Leaking one     droop   = 15 I_leak t / C_RBL
Local rise      dT      = R_th P_stage

Times are taken from TWL at half VDD, and SE and TRIP where the arbiter's latches see them. The line
is timed in a fire cycle, as the search races it, and a read adds its own offset to SE. d(c) is the
firing cells' mean drive over the discharge with TWL as the line at code c leaves it, against their
fully-on DC current.
SI units throughout.
"""

import math
from dataclasses import dataclass, fields

import numpy as np

CODES = 16
GUARD_STEPS = 1
UNSELECTED_CELLS = 15
REPLICA_CELLS = 4
MARGIN_LIMIT = 0.120

# starving bank as drawn: ten always-on units and units weighted 1, 2, 4 and 8 on the code bits
BASE_UNITS = 10


CURVES = ("cell_volts", "cell_amps")
# onsets and offsets are differences of two edges and may come out at either sign
SIGNED = ("i_leak", "read_offset0", "read_offset15", "t_wl", "t_wl15", "t_wl_column")


class ModelError(Exception):
    pass


def _finite(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    if positive and number <= 0:
        raise ModelError(f"{name} must be positive, got {number!r}")
    return number


@dataclass(frozen=True)
class BlockFigures:
    """What the block simulations give at one corner and one temperature."""

    vdd: float
    v_trip: float
    i_cell: float
    i_leak: float
    i_unit: float
    c_rbl: float
    c_replica: float
    ramp_code0: float
    ramp_code15: float
    buffer_code0: float
    buffer_code15: float
    read_offset0: float
    read_offset15: float
    t_wl: float
    t_wl15: float
    drive0: float
    drive15: float
    t_wl_column: float
    t_inv: float
    cell_volts: tuple
    cell_amps: tuple

    def __post_init__(self):
        volts = np.asarray(self.cell_volts, dtype=float) if self.cell_volts is not None else np.array([])
        amps = np.asarray(self.cell_amps, dtype=float) if self.cell_amps is not None else np.array([])
        if volts.ndim != 1 or len(volts) < 5 or volts.shape != amps.shape:
            raise ModelError("the cell's read current needs at least five points of bitline voltage and current")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))) or np.any(np.diff(volts) <= 0):
            raise ModelError("the cell's read current curve is not finite or its voltages do not rise")
        object.__setattr__(self, "cell_volts", tuple(volts))
        object.__setattr__(self, "cell_amps", tuple(np.abs(amps)))
        for field in fields(self):
            if field.name in CURVES:
                continue
            positive = field.name not in SIGNED
            value = _finite(field.name, getattr(self, field.name), positive=positive)
            if value < 0 and field.name not in SIGNED[1:]:
                raise ModelError(f"{field.name} must not be negative, got {value!r}")
            object.__setattr__(self, field.name, value)
        if not 0 < self.v_trip < self.vdd:
            raise ModelError(f"v_trip {self.v_trip!r} V lies outside 0 to vdd {self.vdd!r} V")
        if self.ramp_code15 >= self.ramp_code0:
            raise ModelError("the ramp at code 15 is not faster than at code 0; the line does not starve")
        for name in ("drive0", "drive15"):
            if not 0.5 < getattr(self, name) < 1.5:
                raise ModelError(f"{name} {getattr(self, name)!r} is not near 1; the firing cells' current curve "
                                 "and their current on TWL disagree")


@dataclass(frozen=True)
class Timing:
    vdd: float
    v_trip: float
    i_base: float
    i_unit: float
    t_0: float
    k: float
    buffer_code0: float
    buffer_code15: float
    read_offset0: float
    read_offset15: float
    t_wl: float
    t_wl15: float
    drive0: float
    drive15: float
    t_wl_column: float
    alpha: float
    c_rbl: float
    i_cell: float
    i_leak: float
    t_inv: float
    cell_volts: tuple
    cell_amps: tuple

    def ramp(self, code):
        """Ramp time of the delay line, t_0 + K / (I_base + c I_unit)."""
        return self.t_0 + self.k / (self.i_base + code * self.i_unit)

    def share(self, code):
        """Where the code's ramp time lies between those of codes 0 and 15."""
        return (self.ramp(code) - self.ramp(0)) / (self.ramp(CODES - 1) - self.ramp(0))

    def buffer(self, code):
        """Inverter and SE buffer, linear in the ramp's own time between the two simulated codes."""
        return self.buffer_code0 + self.share(code) * (self.buffer_code15 - self.buffer_code0)

    def line(self, code):
        """SE in a fire cycle, as the search times it."""
        return self.ramp(code) + self.buffer(code)

    def read_line(self, code):
        """SE in a read, where the columns' sense-enable gates are open and load se differently."""
        share = self.share(code)
        return self.line(code) + self.read_offset0 + share * (self.read_offset15 - self.read_offset0)

    def swing(self):
        return self.vdd - self.v_trip

    def loading(self, code):
        """The line's load on TWL between its two simulated ends. Outside codes 0 to 15 it stays at
        the nearer end, because no code starves the line further or less."""
        return min(max(self.share(code), 0.0), 1.0)

    def discharge(self, code=0):
        """Replica bitline from VDD to the trip point, alpha C_RBL (VDD - V_trip) / (d I_cell)."""
        drive = self.drive0 + self.loading(code) * (self.drive15 - self.drive0)
        return self.alpha * self.c_rbl * self.swing() / (drive * self.i_cell)

    def replica(self, code=0):
        """TRIP while the line runs at `code`. The line's stacks load TWL, so its onset and the
        firing cells' drive are taken at both end codes and follow the ramp's time in between."""
        t_wl = self.t_wl + self.loading(code) * (self.t_wl15 - self.t_wl)
        return t_wl + self.discharge(code) + self.t_inv

    def column(self):
        return self.t_wl_column + self.c_rbl * self.swing() / self.i_cell

    def margin(self, code):
        """SE less TRIP in a fire cycle; positive where SE is late."""
        return self.line(code) - self.replica(code)

    def droop(self, t):
        return UNSELECTED_CELLS * self.i_leak * t / self.c_rbl

    def column_bitline(self, t):
        """Selected column's bitline, discharged from VDD by one cell's read current I(V):
        t - t_WL = C_RBL times the integral of dV / I(V) from V to VDD."""
        elapsed = t - self.t_wl_column
        if elapsed <= 0:
            return self.vdd
        volts = np.asarray(self.cell_volts)
        amps = np.asarray(self.cell_amps)
        keep = (volts <= self.vdd) & (amps > 0)
        volts, amps = volts[keep], amps[keep]
        # time to fall from vdd to each voltage, counted from the top of the curve
        steps = np.diff(volts) * (1 / amps[1:] + 1 / amps[:-1]) / 2
        to_reach = self.c_rbl * np.concatenate([np.cumsum(steps[::-1])[::-1], [0.0]])
        if elapsed >= to_reach[0]:
            return float(volts[0])
        return float(np.interp(elapsed, to_reach[::-1], volts[::-1]))

    def gaps(self, t_se):
        """Selected-zero and leaking-one gaps to the trip point at sense enable."""
        zero = self.v_trip - self.column_bitline(t_se)
        one = self.vdd - self.droop(t_se) - self.v_trip
        return zero, one


def timing(block):
    """Model terms from one corner's block figures."""
    i_unit = block.i_unit
    i_base = BASE_UNITS * i_unit
    i_full = i_base + (CODES - 1) * i_unit

    # K and t_0 from the ramp's crossings at the two end codes
    k = (block.ramp_code0 - block.ramp_code15) / (1 / i_base - 1 / i_full)
    t_0 = block.ramp_code0 - k / i_base

    alpha = block.c_replica / (REPLICA_CELLS * block.c_rbl)
    return Timing(
        vdd=block.vdd, v_trip=block.v_trip, i_base=i_base, i_unit=i_unit, t_0=t_0, k=k,
        buffer_code0=block.buffer_code0, buffer_code15=block.buffer_code15,
        read_offset0=block.read_offset0, read_offset15=block.read_offset15,
        t_wl=block.t_wl, t_wl15=block.t_wl15, drive0=block.drive0, drive15=block.drive15,
        t_wl_column=block.t_wl_column, alpha=alpha, c_rbl=block.c_rbl, i_cell=block.i_cell,
        i_leak=block.i_leak, t_inv=block.t_inv, cell_volts=block.cell_volts, cell_amps=block.cell_amps,
    )


def right_code(model):
    """Largest code whose SE still comes after TRIP, or -1 where even code 0 is early."""
    late = [code for code in range(CODES) if model.line(code) > model.replica(code)]
    return max(late) if late else -1


def calibrated_code(model):
    """The searched code less the guard step; a search that never saw a late trial ends at 0."""
    return max(right_code(model) - GUARD_STEPS, 0)


def crossing_code(model):
    """Continuous code where t_DL(c) equals t_R, from the line's equation."""
    # c above -BASE_UNITS keeps the bank current positive
    low, high = -0.9 * BASE_UNITS, 4.0 * CODES
    # t_DL falls with c; bisection keeps the buffer term's code dependence
    if model.line(low) < model.replica(low) or model.line(high) > model.replica(high):
        raise ModelError(f"TRIP near {model.replica()!r} s lies outside the line's reach")
    for _ in range(80):
        middle = (low + high) / 2
        if model.line(middle) > model.replica(middle):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def interpolate(temperatures, blocks, temperature):
    """Block figures at a temperature between two simulated ones, each term linear in T."""
    order = np.argsort(temperatures)
    temps = np.asarray(temperatures, dtype=float)[order]
    if len(set(temps)) != len(temps):
        raise ModelError("a temperature is given twice")
    if len(temps) < 2:
        raise ModelError("the thermal terms need block figures at two temperatures at least")
    if not temps[0] <= temperature <= temps[-1]:
        raise ModelError(f"{temperature!r} C lies outside the simulated {temps[0]!r} to {temps[-1]!r} C")
    ordered = [blocks[index] for index in order]
    values = {}
    for field in fields(BlockFigures):
        if field.name in CURVES:
            continue
        series = [getattr(block, field.name) for block in ordered]
        values[field.name] = float(np.interp(temperature, temps, series))
    # the current curves share their voltage grid, and each point moves linearly in temperature
    grids = [block.cell_volts for block in ordered]
    if any(len(grid) != len(grids[0]) or not np.allclose(grid, grids[0]) for grid in grids):
        raise ModelError("the cell's current curves were taken on different voltage grids")
    values["cell_volts"] = grids[0]
    curves = np.array([block.cell_amps for block in ordered])
    values["cell_amps"] = tuple(np.interp(temperature, temps, curves[:, point]) for point in range(curves.shape[1]))
    return BlockFigures(**values)


def local_rise(r_th, p_stage):
    """Rise of the macro above the die, Delta T = R_th P_stage, in K for K/W and W."""
    return _finite("r_th", r_th) * _finite("p_stage", p_stage)


def drift_per_kelvin(temperatures, blocks, temperature, step=1.0):
    """Slope of the continuous right code against temperature, in codes per kelvin."""
    low = max(temperature - step, min(temperatures))
    high = min(temperature + step, max(temperatures))
    lower = crossing_code(timing(interpolate(temperatures, blocks, low)))
    upper = crossing_code(timing(interpolate(temperatures, blocks, high)))
    return (upper - lower) / (high - low)


def drift_between_wakes(temperatures, blocks, temperature, r_th, p_before, p_after):
    """Change of the continuous right code between two wakes whose stage power differs."""
    start = temperature + local_rise(r_th, p_before)
    stop = temperature + local_rise(r_th, p_after)
    before = crossing_code(timing(interpolate(temperatures, blocks, start)))
    after = crossing_code(timing(interpolate(temperatures, blocks, stop)))
    return after - before


def covered_change(temperatures, blocks, calibration_temp, direction=1, resolution=0.5):
    """Largest temperature change after a calibration at calibration_temp, heating for direction
    +1 and cooling for -1, over which the held code still gives SE after TRIP, in kelvin. None
    where the whole simulated range is covered.

    The calibration is taken at the worst place within a step: a right code that only just
    holds, so the held code has exactly one step of the continuous code left before it turns early."""
    if direction not in (1, -1):
        raise ModelError(f"direction must be 1 or -1, got {direction!r}")
    worst_held = crossing_code(timing(interpolate(temperatures, blocks, calibration_temp))) - GUARD_STEPS
    change = 0.0
    while min(temperatures) <= calibration_temp + direction * (change + resolution) <= max(temperatures):
        temperature = calibration_temp + direction * (change + resolution)
        if crossing_code(timing(interpolate(temperatures, blocks, temperature))) < worst_held:
            return change
        change += resolution
    return None


def guaranteed_change(temperatures, blocks, direction=1, grid=5.0):
    """Largest heating (direction +1) or cooling (-1) that one guard step covers from every
    calibration temperature in the simulated range, in kelvin; None where no calibration
    temperature runs out within the range."""
    low, high = min(temperatures), max(temperatures)
    limits = []
    for start in np.arange(low, high + grid / 2, grid):
        covered = covered_change(temperatures, blocks, float(start), direction)
        if covered is not None:
            limits.append(covered)
    return min(limits) if limits else None


def held_code_read(cold, hot, code=None):
    """Code calibrated on the cold terms and the gaps it gives on the hot terms."""
    held = calibrated_code(cold) if code is None else code
    t_se = hot.read_line(held)
    zero, one = hot.gaps(t_se)
    return held, t_se, zero, one
