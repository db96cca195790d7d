"""Block simulations for the timing model, and one transistor calibration of the slice to compare.

Run by signoff as a command bench at each corner, from the project's root."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from levwake import model
from levwake.figures import InputError, format_value
from levwake.schedule import ScheduleError
from levwake.waves import WaveError, crossings, falling, integrate, read_waves, rising, sample

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "model"
HD_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# the thermal terms span the specification's junction range
THERMAL_TEMPS = (-40, 25, 125)
LEAF_CELLS = (
    "levwake_bitcell", "levwake_sense", "levwake_sense_flop", "levwake_write_driver", "levwake_predecoder",
    "levwake_wl_driver", "levwake_delay_line", "levwake_arbiter", "levwake_colpair",
)
CAP_BIASES = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
# first edge and end of the timing decks in bench/model; the first edge waits for the operating
# point to settle, which at ff, 1.98 V, -40 C starts from a state no circuit reaches (clock node
# at 0.92 V, bitlines at 0.1 V) when true gmin stepping ends
FIRST_EDGE_NS = 6.0
TRAN_STOP_NS = FIRST_EDGE_NS + 4.0
# a precharged node must be this close to vdd when twl starts to rise, taken at TWL_START of vdd,
# below every device's threshold, because by half vdd the line's ramp has begun to fall
PRECHARGE_TOLERANCE = 0.01
TWL_START = 0.1
SED_FILE = "model_sed.txt"
PS = 1e-12
NS = 1e-9
# TWL's edge counts as done at this share of vdd, and the onset's integral runs as long again
EDGE_DONE = 0.9
# shortest window over which the firing cells' drive is averaged
DRIVE_WINDOW_PS = 50
# the cell's read current is tabulated from this share of vdd on its gate, in steps of GATE_STEP
GATE_LOW = 0.3
GATE_STEP = 0.02
DISCHARGE_STEP_PS = 0.5
DISCHARGE_WINDOW_PS = 10


class BenchError(Exception):
    pass


def environment(environ):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise InputError(f"not set: {', '.join(missing)}")
    settings = {name: environ[name] for name in names}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            settings[name] = float(settings[name])
        except ValueError:
            raise InputError(f"{name} is not a number: '{environ[name]}'") from None
    if not environ.get("PDK_ROOT"):
        raise InputError("PDK_ROOT is not set")
    settings["PDK_ROOT"] = environ["PDK_ROOT"]
    return settings


def run_ngspice(deck, folder):
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    log = folder / (deck.stem + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = re.search(r"^\s*Error|simulation\(s\) aborted|cannot open|failed to load", text,
                       re.MULTILINE | re.IGNORECASE)
    if result.returncode != 0 or failed:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}):\n{tail}")
    return text


def header_lines(settings):
    return [
        f".include {settings['SIGNOFF_HEADER']}",
        f".include {settings['SIGNOFF_NETLIST']}",
    ]


def tag(temperature):
    return f"m{-int(temperature)}" if temperature < 0 else f"p{int(temperature)}"


# block decks in bench/model, rendered for this corner

RUN_MARK = "* each run"
NETLIST_INCLUDE = "../../netlist/"
# a setting is quoted and holds no $, so that loop variables and ngspice's own options are left alone
SETTING = re.compile(r'^set\s+(\w+)\s*=\s*("[^"$]*"|\((?:\s*"[^"$]*")+\s*\))\s*$')
DEFINITION = re.compile(r"^(?:set|let|foreach)\s+(\w+)")
REFERENCE = re.compile(r"\$&?(\w+)")


class Deck:
    """A deck of bench/model. Its .lib line stands for the corner's header, its netlist includes for
    the corner's netlists, and its quoted `set NAME = "VALUE"` lines in .control are the settings
    that every rendering must give. The lines after `* each run` are repeated for every run."""

    def __init__(self, name, folder=None):
        self.path = Path(folder or DECKS) / name
        try:
            lines = self.path.read_text().splitlines()
        except OSError as error:
            raise BenchError(f"{self.path}: {error.strerror}") from None
        if not lines or not lines[0].strip() or lines[0].startswith("."):
            raise BenchError(f"{self.path}: the first line is not a title")
        starts = [index for index, line in enumerate(lines) if line.strip() == ".control"]
        ends = [index for index, line in enumerate(lines) if line.strip() == ".endc"]
        if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
            raise BenchError(f"{self.path}: expected one .control section")
        self.title = lines[0]
        self.netlist = statements(lines[1:starts[0]])
        control = lines[starts[0]:ends[0]]
        self.tail = lines[ends[0]:]
        marks = [index for index, line in enumerate(control) if line.strip() == RUN_MARK]
        if len(marks) > 1:
            raise BenchError(f"{self.path}: more than one '{RUN_MARK}'")
        split = marks[0] if marks else len(control)
        self.preamble, self.run = control[:split], control[split:]
        self.common = settings_in(self.preamble, self.path)
        self.each = settings_in(self.run, self.path)
        if set(self.common) & set(self.each):
            raise BenchError(f"{self.path}: a setting both before and after '{RUN_MARK}'")
        defined = {match.group(1) for line in control for match in DEFINITION.finditer(line.strip())}
        unknown = sorted({match.group(1) for line in control for match in REFERENCE.finditer(line)} - defined)
        if unknown:
            raise BenchError(f"{self.path}: .control uses variables it never sets: {', '.join(unknown)}")

    def render(self, settings, common=None, runs=None, replace=None):
        """The deck for one ngspice run: the corner's header and netlists in place of the .lib line
        and the netlist includes, element statements replaced by their first word, and the control
        section with its settings and one copy of the run block for each run."""
        common = common or {}
        replace = dict(replace or {})
        check_names(self.path, "settings", self.common, common)
        if self.run:
            if not runs:
                raise BenchError(f"{self.path}: no runs given")
            for run in runs:
                check_names(self.path, "run settings", self.each, run)
        elif runs:
            raise BenchError(f"{self.path}: runs given to a deck without '{RUN_MARK}'")

        lines = [self.title]
        found = {".lib": 0, ".param vdd": 0}
        for statement in self.netlist:
            words = statement[0].split()
            first = words[0].lower() if words else ""
            if first == ".lib":
                found[".lib"] += 1
                lines += header_lines(settings)
            elif first == ".param" and len(words) > 1 and words[1].startswith("vdd="):
                found[".param vdd"] += 1
            elif first == ".include" and len(words) > 1 and words[1].startswith(NETLIST_INCLUDE):
                cell = Path(words[1]).stem
                if cell not in LEAF_CELLS:
                    raise BenchError(f"{self.path}: includes {words[1]}, which is not a leaf cell of the bench")
            elif words and words[0] in replace:
                lines += replace.pop(words[0])
            else:
                lines += statement
        missing = [what for what, count in found.items() if count != 1]
        if missing:
            raise BenchError(f"{self.path}: expected one {' and one '.join(missing)} line")
        if replace:
            raise BenchError(f"{self.path}: no element {', '.join(sorted(replace))} to replace")

        lines += substitute(self.preamble, common)
        for run in runs or ():
            lines += substitute(self.run, run)
        return "\n".join(lines + self.tail) + "\n"


def statements(lines):
    """Netlist lines grouped with their continuation lines."""
    grouped = []
    for line in lines:
        if line.startswith("+") and grouped:
            grouped[-1].append(line)
        else:
            grouped.append([line])
    return grouped


def settings_in(lines, path):
    names = [match.group(1) for match in (SETTING.match(line.strip()) for line in lines) if match]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise BenchError(f"{path}: settings set twice: {', '.join(doubled)}")
    return names


def check_names(path, what, expected, given):
    missing = sorted(set(expected) - set(given))
    unknown = sorted(set(given) - set(expected))
    if missing:
        raise BenchError(f"{path}: {what} left at the deck's own values: {', '.join(missing)}")
    if unknown:
        raise BenchError(f"{path}: {what} that the deck does not have: {', '.join(unknown)}")


def substitute(lines, values):
    out = []
    for line in lines:
        match = SETTING.match(line.strip())
        if not match:
            out.append(line)
            continue
        value = values[match.group(1)]
        if isinstance(value, (list, tuple)):
            text = "( " + " ".join(f'"{quoted(item)}"' for item in value) + " )"
        else:
            text = f'"{quoted(value)}"'
        out.append(f"set {match.group(1)} = {text}")
    return out


def quoted(value):
    text = str(value)
    if not text or any(character in text for character in '"$ '):
        raise BenchError(f"setting value {text!r} is empty or holds a quote, a $ or a space")
    return text


def write_deck(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def volts(level):
    """0, or vdd as Python prints it, which is how the decks have been given their levels."""
    return f"{level}" if level else "0"


def code_levels(code, vdd):
    return {f"c{bit}": volts(vdd if code >> bit & 1 else 0) for bit in range(4)}


def blocks_deck(settings, temperatures):
    vdd = settings["SIGNOFF_VDD"]
    common = {
        "vdd": f"{vdd}",
        "trip_low": f"{0.2 * vdd:.4f}",
        "trip_high": f"{0.85 * vdd:.4f}",
        "gate_low": f"{GATE_LOW * vdd:.4f}",
        "gate_high": f"{vdd * (1 + 1e-6):.6f}",
        "gate_step": f"{GATE_STEP * vdd:.5f}",
        "biases": [f"{share * vdd:.4f}" for share in CAP_BIASES],
    }
    runs = [{"temperature": f"{temperature}", "name": tag(temperature)} for temperature in temperatures]
    return Deck("blocks.sp").render(settings, common, runs)


def path_deck(settings, plan, cycle):
    """The timing path in a fire cycle (fire.sp) or in a read of row 0 with both read bitlines held
    (held.sp), at each temperature and code of the plan. The held read runs with the firing cells
    on (files held_*) and off (files read_*)."""
    vdd = settings["SIGNOFF_VDD"]
    runs = []
    for temperature, codes in plan:
        for code in codes:
            run = dict(temperature=f"{temperature}", name=tag(temperature), code=f"{code}", **code_levels(code, vdd))
            if cycle == "held":
                runs += [{**run, "cells": volts(vdd), "kind": "held"}, {**run, "cells": "0", "kind": "read"}]
            else:
                runs.append(run)
    return Deck(f"{cycle}.sp").render(settings, runs=runs)


def inverter_deck(settings, sinks):
    """The replica's inverter, with one sink for each temperature in place of the deck's own."""
    start = FIRST_EDGE_NS
    lines = []
    for temperature, curve_volts, amps in sinks:
        name = tag(temperature)
        points = ", ".join(f"{volt:.4f}, {amp:.6e}" for volt, amp in zip(curve_volts, amps))
        lines += [f"ven_{name} en_{name} 0 0",
                  f"bsink_{name} rblr 0 i = v(en_{name}) * (time > {start}n) * pwl(v(rblr), {points})"]
    runs = [{"temperature": f"{temperature}", "name": tag(temperature)} for temperature, _, _ in sinks]
    return Deck("inverter.sp").render(settings, runs=runs, replace={"ven_p25": lines, "bsink_p25": []})


def line_deck(settings, temperature):
    vdd = settings["SIGNOFF_VDD"]
    runs = [dict(code=f"{code}", **code_levels(code, vdd)) for code in range(model.CODES)]
    return Deck("line.sp").render(settings, {"temperature": f"{temperature}"}, runs)


def line_delay(path, vdd):
    wave = read_waves(path)
    wave.require(["twl", "xarb.sed", "xdl.ramp"])
    half = vdd / 2
    twl = twl_rise(wave, vdd, path)
    check_precharged(wave, twl_start(wave, vdd, path), vdd, ["xdl.ramp"], path)
    return first_after(rising(wave.time, wave["xarb.sed"], half), twl, "SE rise at the arbiter", path) - twl


# readers

def printed_values(text):
    values = {}
    for match in re.finditer(r"^(cap_\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    return values


def trip_point(path, vdd):
    sweep = read_waves(path)
    times, _ = crossings(sweep.scale, sweep.data[:, 1], vdd / 2)
    if len(times) != 1:
        raise BenchError(f"{path}: sense output crosses vdd/2 {len(times)} times, expected once")
    return float(times[0])


def effective_current(path, low, high):
    """Current that discharges a fixed capacitance from high to low in the same time,
    (high - low) / integral of dV / I(V)."""
    sweep = read_waves(path)
    volts = sweep.scale
    amps = np.abs(sweep.data[:, 1])
    inside = (volts >= low) & (volts <= high)
    if inside.sum() < 5:
        raise BenchError(f"{path}: fewer than five points between {low:.3f} and {high:.3f} V")
    if np.any(amps[inside] <= 0):
        raise BenchError(f"{path}: no current at some bias")
    return (high - low) / np.trapezoid(1 / amps[inside], volts[inside])


def current_at(path, volts):
    sweep = read_waves(path)
    return float(np.interp(volts, sweep.scale, np.abs(sweep.data[:, 1])))


def mean_capacitance(values, net, name):
    caps = []
    for index in range(len(CAP_BIASES)):
        key = f"cap_{net}_{name}_{index}"
        if key not in values:
            raise BenchError(f"no printed {key}")
        caps.append(values[key])
    return float(np.mean(caps))


def twl_rise(wave, vdd, path):
    """TWL's rise at half vdd; the first edge of every deck comes after its settling time."""
    return first_after(rising(wave.time, wave["twl"], vdd / 2), (FIRST_EDGE_NS - 0.5) * NS, "TWL rise", path)


def twl_start(wave, vdd, path):
    return first_after(rising(wave.time, wave["twl"], TWL_START * vdd), (FIRST_EDGE_NS - 0.5) * NS, "TWL start", path)


def check_precharged(wave, start, vdd, nets, path):
    """Every precharged node within PRECHARGE_TOLERANCE of vdd at `start`, where TWL starts to rise,
    so that a run that started from a failed operating point and has not settled is refused."""
    low = []
    for net in nets:
        level = sample(wave.time, wave[net], start, path)
        if level < vdd * (1 - PRECHARGE_TOLERANCE):
            low.append(f"{net} {level:.3f} V")
    if low:
        raise BenchError(f"{path}: not precharged at {start / NS:.3f} ns, where TWL starts to rise "
                         f"(vdd {vdd:.3f} V): {', '.join(low)}")


def first_after(times, start, what, path):
    later = times[times > start]
    if not len(later):
        raise BenchError(f"{path}: no {what}")
    return float(later[0])


def path_times(path, vdd, v_trip):
    """Crossing times of one fire cycle of the timing path, from TWL at half VDD. SE and TRIP are
    taken where the arbiter's latches see them, after its matched input inverters."""
    wave = read_waves(path)
    wave.require(["twl", "xdl.ramp", "se", "xarb.sed", "rblr", "trip", "xarb.tripd", "rbl", "early"])
    time = wave.time
    if time[-1] < TRAN_STOP_NS * NS * (1 - 1e-6):
        raise BenchError(f"{path}: ends at {time[-1]:.3e} s, run cut short")
    half = vdd / 2
    twl = twl_rise(wave, vdd, path)
    check_precharged(wave, twl_start(wave, vdd, path), vdd, ["rbl", "rblr", "xdl.ramp"], path)
    ramp = first_after(falling(time, wave["xdl.ramp"], v_trip), twl, "ramp crossing", path)
    se = first_after(rising(time, wave["xarb.sed"], half), twl, "SE rise at the arbiter", path)
    replica = first_after(falling(time, wave["rblr"], v_trip), twl, "replica bitline crossing", path)
    trip = first_after(rising(time, wave["xarb.tripd"], half), twl, "TRIP rise at the arbiter", path)
    early = wave["early"][-1] > half
    return {"ramp": ramp - twl, "se": se - twl, "replica": replica - twl, "trip": trip - twl, "early": bool(early)}


def onset(time, current, start, settled, reference):
    """Time at which a step of the reference current, starting there, would have moved the same
    charge by `settled` as the measured current did from `start`."""
    return settled - integrate(time, current, start, settled) / reference


def held_wave(path, vdd):
    wave = read_waves(path)
    wave.require(["twl", "rwl0", "xdl.ramp", "xarb.sed", "i(vhold_rbl)", "i(vhold_rblr)"])
    if wave.time[-1] < TRAN_STOP_NS * NS * (1 - 1e-6):
        raise BenchError(f"{path}: ends at {wave.time[-1]:.3e} s, run cut short")
    twl = twl_rise(wave, vdd, path)
    check_precharged(wave, twl_start(wave, vdd, path), vdd, ["xdl.ramp"], path)
    return wave, twl


def held_times(path, vdd, i_firing, i_column, discharge, read_path=None):
    """From a read with both bitlines held and the firing cells on: their onset and their drive
    over the discharge, all from TWL at half VDD. Row 0's onset and SE at the arbiter come from
    the same read with the firing cells off (read_path), as in a read of the macro, or from this
    one without it.

    The onset is taken where the access devices conduct, counted in charge: the current that the
    held bitline's source delivers is integrated from TWL at half VDD until TWL has finished its
    edge, and the onset lies where a step of the settled current would have moved the same charge.
    The charge that TWL couples into rblr over its edge is counted with it. TWL settles below VDD
    under the line's load, so the settled current is the drive times the DC current, and the
    model discharges the bitline at that current from the onset on."""
    wave, twl = held_wave(path, vdd)
    time = wave.time
    edge_end = first_after(rising(time, wave["twl"], EDGE_DONE * vdd), twl, "TWL settling", path)
    settled = edge_end + (edge_end - twl)
    firing = -wave["i(vhold_rblr)"]
    stop = max(twl + discharge, settled + DRIVE_WINDOW_PS * PS)
    drive = integrate(time, firing, settled, stop) / (stop - settled) / i_firing
    t_wl = onset(time, firing, twl, settled, drive * i_firing) - twl

    if read_path is not None:
        path = read_path
        wave, twl = held_wave(path, vdd)
        time = wave.time
    rwl = first_after(rising(time, wave["rwl0"], vdd / 2), twl - 0.5 * NS, "RWL rise", path)
    column_end = first_after(rising(time, wave["rwl0"], EDGE_DONE * vdd), rwl, "RWL settling", path)
    column_settled = column_end + (column_end - rwl)
    t_column = onset(time, -wave["i(vhold_rbl)"], rwl, column_settled, i_column)
    se = first_after(rising(time, wave["xarb.sed"], vdd / 2), twl, "SE rise at the arbiter", path)
    return {"t_wl": t_wl, "drive": drive, "t_wl_column": t_column - twl, "se": se - twl}


def inverter_delay(path, vdd, v_trip):
    """From rblr at the trip point to TRIP at the arbiter's latch, rblr driven down alone."""
    wave = read_waves(path)
    wave.require(["rblr", "xarb.tripd"])
    time = wave.time
    start = (FIRST_EDGE_NS - 0.5) * NS
    check_precharged(wave, FIRST_EDGE_NS * NS, vdd, ["rblr"], path)
    crossing = first_after(falling(time, wave["rblr"], v_trip), start, "rblr crossing", path)
    trip = first_after(rising(time, wave["xarb.tripd"], vdd / 2), start, "TRIP rise at the arbiter", path)
    if trip < crossing:
        raise BenchError(f"{path}: TRIP rose before rblr reached the trip point")
    return trip - crossing


def gate_table(path, vdd):
    """The cell's read current on a grid of bitline and gate voltages, from the nested DC sweep:
    bitline voltages, gate voltages and the current, one row a gate voltage."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    names = lines[0].split() if lines else []
    if names[1:] != ["i(vbl)", "v(crwl)"]:
        raise BenchError(f"{path}: columns {names!r}, expected the sweep, i(vbl) and v(crwl)")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path}: a line is not numbers") from None
    if data.ndim != 2 or data.shape[1] != 3:
        raise BenchError(f"{path}: rows of other than three columns")
    gates = np.unique(np.round(data[:, 2], 6))
    if len(gates) < 5 or len(data) % len(gates):
        raise BenchError(f"{path}: {len(data)} points do not fill a grid of {len(gates)} gate voltages")
    grid = data.reshape(len(gates), -1, 3)
    bitline = grid[0, :, 0]
    if np.any(np.diff(bitline) <= 0) or not np.allclose(grid[:, :, 0], bitline):
        raise BenchError(f"{path}: the bitline sweep differs between gate voltages or does not rise")
    if not np.allclose(grid[:, 0, 2], gates) or gates[-1] < vdd * (1 - 1e-3):
        raise BenchError(f"{path}: the gate steps do not rise to vdd")
    amps = np.abs(grid[:, :, 1])
    if not np.all(np.isfinite(amps)):
        raise BenchError(f"{path}: current not finite")
    return bitline, gates, amps


def bitline_share(table, volts, gate):
    """The cell's current at a bitline voltage over that at vdd, at one gate voltage. Below the
    table's lowest gate voltage the lowest row serves, because the current there is too small to
    matter."""
    bitline, gates, amps = table
    gate = min(max(gate, gates[0]), gates[-1])
    row = min(max(int(np.searchsorted(gates, gate)) - 1, 0), len(gates) - 2)
    weight = (gate - gates[row]) / (gates[row + 1] - gates[row])
    curve = (1 - weight) * amps[row] + weight * amps[row + 1]
    top = curve[-1]
    return float(np.interp(volts, bitline, curve) / top) if top > 0 else 1.0


def discharge_capacitance(path, volts, amps, vdd, v_trip):
    """The drawn replica bitline's capacitance against its voltage, from the inverter deck, as the
    sink's current over the bitline's slope: bitline voltages, falling, and capacitances.

    Near the trip point the sense inverter's gate-drain capacitance grows as its output starts to
    move, by more than a fifth where the trip point is high, and the AC figure at a fixed bias
    does not show how much of that the discharge sees."""
    wave = read_waves(path)
    wave.require(["rblr"])
    start = FIRST_EDGE_NS * NS
    check_precharged(wave, start, vdd, ["rblr"], path)
    crossing = first_after(falling(wave.time, wave["rblr"], v_trip), start, "rblr crossing", path)
    inside = (wave.time > start) & (wave.time <= crossing + 2 * DISCHARGE_WINDOW_PS * PS)
    time, level = wave.time[inside], wave["rblr"][inside]
    slope = np.gradient(level, time)
    if len(time) < 10 or np.any(slope >= 0):
        raise BenchError(f"{path}: rblr does not fall steadily from {start / NS:.1f} ns to the trip point")
    return level, np.interp(level, volts, amps) / -slope


def replica_crossing(path, table, vdd, v_trip, capacitance):
    """Time from TWL at half vdd until the replica bitline would reach the trip point, the held
    source's current taken as the firing cells' at vdd and scaled at each step by how the cell's
    DC current falls with the bitline at TWL's own level.

    The scaling follows TWL, because a cell whose gate is still low is saturated and its current
    hardly falls with the bitline, while a fully-on cell's does."""
    wave = read_waves(path)
    wave.require(["twl", "i(vhold_rblr)"])
    twl = twl_rise(wave, vdd, path)
    start = twl_start(wave, vdd, path)
    step = DISCHARGE_STEP_PS * PS
    times = np.arange(start, wave.time[-1], step)
    gates = np.interp(times, wave.time, wave["twl"])
    amps = -np.interp(times, wave.time, wave["i(vhold_rblr)"])
    volts = vdd
    for time, gate, amp in zip(times, gates, amps):
        volts -= amp * bitline_share(table, volts, gate) * step / np.interp(-volts, -capacitance[0], capacitance[1])
        if volts <= v_trip:
            return time + step - twl
    raise BenchError(f"{path}: the held read ends before the replica bitline would reach the trip point")


def replica_capacitance(path, vdd, v_trip, i_firing):
    """Capacitance that the inverter deck's sink, at an effective current of i_firing from vdd to
    the trip point, discharges over that swing in the time the drawn bitline takes.

    The AC capacitance is not used here. Near the trip point the sense inverter's gain multiplies
    its gate-drain capacitance, and a bias there raises the AC figure by up to a third, while in a
    discharge the inverter's output has barely moved by the time rblr crosses."""
    wave = read_waves(path)
    wave.require(["rblr"])
    start = FIRST_EDGE_NS * NS
    check_precharged(wave, start, vdd, ["rblr"], path)
    crossing = first_after(falling(wave.time, wave["rblr"], v_trip), start, "rblr crossing", path)
    return (crossing - start) * i_firing / (vdd - v_trip)


def block_figures(folder, values, temperature, vdd):
    name = tag(temperature)
    folder = Path(folder)
    v_trip = trip_point(folder / f"trip_{name}.txt", vdd)
    code0 = path_times(folder / f"fire_{name}_0.txt", vdd, v_trip)
    code15 = path_times(folder / f"fire_{name}_15.txt", vdd, v_trip)
    curve = read_waves(folder / f"cell_on_{name}.txt")
    leak = max(current_at(folder / f"cell_leak0_{name}.txt", vdd), current_at(folder / f"cell_leak1_{name}.txt", vdd))
    i_cell = effective_current(folder / f"cell_on_{name}.txt", v_trip, vdd)
    c_rbl = mean_capacitance(values, "rbl", name)
    held0, held15 = held_reads(folder, values, temperature, vdd)
    inverter = folder / f"inverter_{name}.txt"
    c_replica = replica_capacitance(inverter, vdd, v_trip, model.REPLICA_CELLS * held0["drive"] * i_cell)
    # the drive over the discharge, which puts the model's bitline where the integration has it
    table = gate_table(folder / f"cell_gate_{name}.txt", vdd)
    capacitance = discharge_capacitance(inverter, curve.scale,
                                        model.REPLICA_CELLS * held0["drive"] * np.abs(curve.data[:, 1]), vdd, v_trip)
    drives = []
    for code, held in ((0, held0), (model.CODES - 1, held15)):
        crossing = replica_crossing(folder / f"held_{name}_{code}.txt", table, vdd, v_trip, capacitance)
        drives.append(c_replica * (vdd - v_trip) / (model.REPLICA_CELLS * i_cell * (crossing - held["t_wl"])))
    figures = dict(
        vdd=vdd,
        v_trip=v_trip,
        i_cell=i_cell,
        i_leak=leak,
        i_unit=effective_current(folder / f"unit_{name}.txt", v_trip, vdd),
        c_rbl=c_rbl,
        c_replica=c_replica,
        ramp_code0=code0["ramp"],
        ramp_code15=code15["ramp"],
        buffer_code0=code0["se"] - code0["ramp"],
        buffer_code15=code15["se"] - code15["ramp"],
        read_offset0=held0["se"] - code0["se"],
        read_offset15=held15["se"] - code15["se"],
        t_wl=held0["t_wl"],
        t_wl15=held15["t_wl"],
        drive0=drives[0],
        drive15=drives[1],
        t_wl_column=held0["t_wl_column"],
        t_inv=inverter_delay(inverter, vdd, v_trip),
        cell_volts=tuple(curve.scale),
        cell_amps=tuple(np.abs(curve.data[:, 1])),
    )
    # the race's own TRIP, printed against the model's and never used by it
    measured = {"trip0": code0["trip"], "trip15": code15["trip"]}
    return figures, measured


def held_reads(folder, values, temperature, vdd):
    """Onsets and drive of the held reads at codes 0 and 15, the firing cells' from the reads
    with them on and row 0's from those with them off."""
    name = tag(temperature)
    folder = Path(folder)
    v_trip = trip_point(folder / f"trip_{name}.txt", vdd)
    i_cell = effective_current(folder / f"cell_on_{name}.txt", v_trip, vdd)
    i_top = current_at(folder / f"cell_on_{name}.txt", vdd)
    discharge = mean_capacitance(values, "rblr", name) * (vdd - v_trip) / (model.REPLICA_CELLS * i_cell)
    return tuple(held_times(folder / f"held_{name}_{code}.txt", vdd, model.REPLICA_CELLS * i_top, i_top, discharge,
                            read_path=folder / f"read_{name}_{code}.txt")
                 for code in (0, model.CODES - 1))


def inverter_sinks(folder, values, temperatures, vdd):
    """Four firing cells' DC current against bitline voltage at each temperature, times their drive
    at code 0 from the held read."""
    sinks = []
    for temperature in temperatures:
        curve = read_waves(Path(folder) / f"cell_on_{tag(temperature)}.txt")
        drive = held_reads(folder, values, temperature, vdd)[0]["drive"]
        amps = model.REPLICA_CELLS * drive * np.abs(curve.data[:, 1])
        sinks.append((temperature, tuple(curve.scale), tuple(amps)))
    return sinks


# transistor calibration of the slice

def slice_deck(settings, folder, temperature=None, held_code=None):
    """The margin bench's deck on this corner's netlists, calibrating with the controller, or with
    the controller's outputs held (code fixed, READY high) where held_code is given."""
    source = (ROOT / "bench" / "margin.sp").read_text().splitlines()
    lines = [source[0]]
    lines += header_lines(settings)
    lines.append(f".include {Path(settings['PDK_ROOT']) / HD_SPICE}")
    for line in source[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            target = (ROOT / "bench" / words[1]).resolve()
            if target.stem in LEAF_CELLS:
                continue
            if "$ROOT" in target.read_text():
                copy = folder / target.name
                copy.write_text(target.read_text().replace("$ROOT", str(ROOT)))
                target = copy
            line = f".include {target}"
        elif words[:1] == [".param"] and words[1].startswith("vdd="):
            continue
        elif held_code is not None and words[:1] == ["xctrl"]:
            line = held_controller(line, held_code)
        elif line.strip().startswith(".control") and temperature is not None:
            line = f".control\noption temp={temperature}"
        elif words[:1] == ["save"]:
            line += " xs.xarb.sed"
        elif words[:2] == ["wrdata", "margin_wave.txt"]:
            line += f"\nwrdata {SED_FILE} xs.xarb.sed"
        lines.append(line.replace("$ROOT", str(ROOT)))
    text = "\n".join(lines)
    if not re.search(r"^xs ", text, re.MULTILINE) or SED_FILE not in text:
        raise BenchError("bench/margin.sp has no slice instance or no wrdata of margin_wave.txt")
    return "\n".join(lines) + "\n"


CONTROLLER_INPUTS = ("clk", "wake", "early")
HELD_LEVELS = {"fire": 0, "ready": 1, "fault": 0, "arb_rst": 1}


def held_controller(line, code):
    """Sources in place of the controller instance `line`, one for each of its outputs, at the held
    levels with the code fixed."""
    nets = line.split()[3:-1]
    levels = {f"code{bit}": code >> bit & 1 for bit in range(4)} | HELD_LEVELS
    outputs = [net for net in nets if net not in CONTROLLER_INPUTS]
    unknown = [net for net in outputs if net not in levels]
    needed = {f"code{bit}" for bit in range(4)} | {"fire", "ready", "arb_rst"}
    if unknown or not needed <= set(outputs):
        raise BenchError(f"the controller's ports in bench/margin.sp are not the known ones: {' '.join(nets)}")
    lines = ["* controller outputs held, code fixed"]
    for net in outputs:
        lines.append(f"vh_{net} {net} 0 {{{levels[net]} * vdd}}")
    lines.append("ch_early early 0 2f")
    return "\n".join(lines)


def slice_times(folder, vdd):
    """Code searched by the slice and its TWL-to-SE delay, SE as the arbiter sees it, in the
    selected-zero read."""
    from levwake.figures import code_at
    from levwake.margin_figures import COLUMNS, WAVE_FILE, read_cycle
    from levwake.schedule import default_path, read_schedule

    schedule = read_schedule(default_path("margin"))
    wave = read_waves(Path(folder) / WAVE_FILE)
    wave.require(COLUMNS)
    sed = read_waves(Path(folder) / SED_FILE)
    sed.require(["xs.xarb.sed"])
    if len(sed.time) != len(wave.time) or np.any(sed.time != wave.time):
        raise BenchError(f"{SED_FILE} and {WAVE_FILE} have different time points")
    half = vdd / 2
    wakes = [entry.t_ns for entry in schedule.events if entry.op == "wake_up"]
    ends = rising(wave.time, wave["ready"], half)
    ends = ends[ends > wakes[0] * NS]
    if len(ends) != 1:
        raise BenchError(f"the slice searched {len(ends)} times, expected once")
    clock, stop = read_cycle(wave, schedule, "selected_zero", half)
    if clock <= ends[0]:
        raise BenchError("the selected-zero read comes before READY rises")
    # the code is read where the selected-zero read starts, because READY may rise on the same
    # edge that applies the guard step and the code bits can still be moving at READY's crossing
    code = code_at(wave, clock, half)
    twl = rising(wave.time, wave["twl"], half)
    twl = twl[(twl > clock) & (twl < stop)]
    if not len(twl):
        raise BenchError("no TWL rise in the selected-zero read")
    se = rising(sed.time, sed["xs.xarb.sed"], half)
    se = se[(se > twl[0]) & (se < stop)]
    if not len(se):
        raise BenchError("no SE rise at the arbiter in the selected-zero read")
    return code, se[0] - twl[0]


# bench

def simulate_blocks(settings, folder, line=True):
    """Block figures at every thermal temperature, and the delay line alone at every code at the
    corner's own temperature unless line is false. Returns the temperatures, the block figures and
    the race's own TRIP at each, and the line's delays (None without the line)."""
    vdd = settings["SIGNOFF_VDD"]
    corner_temp = settings["SIGNOFF_TEMP"]
    temperatures = sorted(set(THERMAL_TEMPS) | {corner_temp})
    plan = [(temperature, (0, model.CODES - 1)) for temperature in temperatures]

    deck = write_deck(folder, "model_blocks_dc.sp", blocks_deck(settings, temperatures))
    values = printed_values(run_ngspice(deck, folder))

    for cycle in ("fire", "held"):
        run_ngspice(write_deck(folder, f"model_{cycle}.sp", path_deck(settings, plan, cycle)), folder)

    sinks = inverter_sinks(folder, values, temperatures, vdd)
    run_ngspice(write_deck(folder, "model_inverter.sp", inverter_deck(settings, sinks)), folder)

    blocks, measured = {}, {}
    for temperature in temperatures:
        figures, measured[temperature] = block_figures(folder, values, temperature, vdd)
        blocks[temperature] = model.BlockFigures(**figures)
    if not line:
        return temperatures, blocks, measured, None

    run_ngspice(write_deck(folder, "model_line.sp", line_deck(settings, corner_temp)), folder)
    delays = [line_delay(folder / f"line_{code}.txt", vdd) for code in range(model.CODES)]
    return temperatures, blocks, measured, delays


def line_interpolation_error(delays):
    """Largest gap between the line's delays and t_0 + K / (I_base + c I_unit) through its end codes."""
    i_unit = 1.0
    i_base = model.BASE_UNITS * i_unit
    k = (delays[0] - delays[-1]) / (1 / i_base - 1 / (i_base + (model.CODES - 1) * i_unit))
    t_0 = delays[0] - k / i_base
    return max(abs(t_0 + k / (i_base + code * i_unit) - delay) / delay for code, delay in enumerate(delays))


def opposite_temperature(temperature):
    """The other end of the junction range: the cold end for a corner at or above 25 C, where the
    typical corner's hot end is taken as its second point instead."""
    low, high = min(THERMAL_TEMPS), max(THERMAL_TEMPS)
    if temperature == 25:
        return high
    return low if temperature > 25 else high


def calibrate_slice(settings, folder, temperature):
    folder.mkdir(exist_ok=True)
    deck = folder / "slice.sp"
    deck.write_text(slice_deck(settings, folder, temperature=temperature))
    run_ngspice(deck, folder)
    return slice_times(folder, settings["SIGNOFF_VDD"])


def point_figures(timing, measured, line_error, transistor_code, transistor_se, suffix):
    """The model against one slice calibration: codes, the SE error at the slice's code, and the
    model's SE less TRIP on both sides of its right code beside its own error, so that a decision
    closer than that error is flagged as a tie. The error is the model's TRIP against the race
    deck's at the end codes plus the line's interpolation error, a share of SE."""
    model_code = model.calibrated_code(timing)
    right = model.right_code(timing)
    at_slice = timing.read_line(transistor_code)
    late = timing.margin(right) if right >= 0 else None
    early = timing.margin(right + 1) if right + 1 < model.CODES else None
    trip_error = max(abs(timing.replica(0) - measured["trip0"]),
                     abs(timing.replica(model.CODES - 1) - measured["trip15"]))
    error = trip_error + line_error * timing.line(max(right, 0))
    closest = min(abs(margin) for margin in (late, early) if margin is not None)
    figures = [
        (f"model_code{suffix}", model_code),
        (f"transistor_code{suffix}", transistor_code),
        (f"se_error_pct{suffix}", abs(at_slice - transistor_se) / transistor_se * 100),
        (f"model_se_ps{suffix}", at_slice / PS),
        (f"transistor_se_ps{suffix}", transistor_se / PS),
    ]
    if late is not None:
        figures.append((f"se_minus_trip_ps{suffix}", late / PS))
    if early is not None:
        figures.append((f"se_minus_trip_next_ps{suffix}", early / PS))
    figures += [(f"trip_error_ps{suffix}", trip_error / PS), (f"model_error_ps{suffix}", error / PS),
                (f"tie{suffix}", int(closest <= error))]
    return figures, model_code - transistor_code


def replica_ac_capacitance(folder, temperature):
    text = (Path(folder) / "model_blocks_dc.log").read_text(errors="replace")
    return mean_capacitance(printed_values(text), "rblr", tag(temperature))


def measure(settings, stdout):
    folder = Path(settings["SIGNOFF_DIR"])
    corner_temp = settings["SIGNOFF_TEMP"]
    opposite = opposite_temperature(corner_temp)
    temperatures, blocks, measured, delays = simulate_blocks(settings, folder)
    ordered = [blocks[temperature] for temperature in temperatures]
    timing = model.timing(blocks[corner_temp])
    monotonic = int(all(later < earlier for earlier, later in zip(delays, delays[1:])))
    line_error = line_interpolation_error(delays)

    # the slice searched at the corner's temperature and at the other end of the junction range
    own, own_difference = point_figures(timing, measured[corner_temp], line_error,
                                        *calibrate_slice(settings, folder / "slice", corner_temp), "")
    other, other_difference = point_figures(model.timing(blocks[opposite]), measured[opposite], line_error, *calibrate_slice(
        settings, folder / f"slice_{tag(opposite)}", opposite), "_opposite")
    worst = own_difference if abs(own_difference) >= abs(other_difference) else other_difference

    out = own + other + [
        ("code_difference", worst),
        ("opposite_temp", opposite),
        ("crossing_code", model.crossing_code(timing)),
        ("monotonic", monotonic),
        ("line_interpolation_error_pct", line_error * 100),
        ("alpha", timing.alpha),
        ("c_rbl_ff", timing.c_rbl / 1e-15),
        ("c_replica_ff", blocks[corner_temp].c_replica / 1e-15),
        # the AC figure beside it, for comparison only
        ("c_replica_ac_ff", replica_ac_capacitance(folder, corner_temp) / 1e-15),
        ("i_cell_ua", timing.i_cell / 1e-6),
        ("i_leak_na", timing.i_leak / 1e-9),
        ("v_trip_mv", timing.v_trip * 1e3),
        ("t_wl_ps", timing.t_wl / PS),
        ("t_wl15_ps", timing.t_wl15 / PS),
        ("drive0", timing.drive0),
        ("drive15", timing.drive15),
        ("t_inv_ps", timing.t_inv / PS),
        ("discharge_ps", timing.discharge() / PS),
        ("read_offset0_ps", timing.read_offset0 / PS),
        ("read_offset15_ps", timing.read_offset15 / PS),
        ("t_0_ps", timing.t_0 / PS),
        ("droop_mv", timing.droop(timing.read_line(model.calibrated_code(timing))) * 1e3),
        ("drift_codes_per_k", model.drift_per_kelvin(temperatures, ordered, corner_temp)),
    ]
    # from every calibration temperature; a change that the junction range does not exhaust is
    # printed as that whole range, with a flag
    for direction, name in ((1, "covered_rise"), (-1, "covered_fall")):
        covered = model.guaranteed_change(temperatures, ordered, direction)
        whole = covered is None
        out.append((f"{name}_k", max(temperatures) - min(temperatures) if whole else covered))
        out.append((f"{name}_whole_range", int(whole)))
    for code, delay in enumerate(delays):
        out.append((f"line_{code}_ps", delay / PS))
    for code in range(model.CODES):
        out.append((f"model_line_{code}_ps", timing.line(code) / PS))
        out.append((f"model_trip_{code}_ps", timing.replica(code) / PS))
    for temperature in temperatures:
        name = tag(temperature)
        at = model.timing(blocks[temperature])
        out.append((f"model_right_{name}", model.right_code(at)))
        out.append((f"crossing_{name}", model.crossing_code(at)))
        out.append((f"v_trip_mv_{name}", at.v_trip * 1e3))
        # the model's TRIP against the race deck's own, at both end codes
        out.append((f"trip_error0_ps_{name}", (at.replica(0) - measured[temperature]["trip0"]) / PS))
        out.append((f"trip_error15_ps_{name}", (at.replica(model.CODES - 1) - measured[temperature]["trip15"]) / PS))
    print_figures(out, stdout)


def print_figures(figures, stdout):
    for name, value in figures:
        print(f"{name} = {format_value(value)}", file=stdout)


def run_command(prog, measure, argv=None, environ=None, stdout=None, stderr=None):
    """A command bench's entry: settings from signoff's environment, figures on stdout, and a
    non-zero exit on any simulation or reading that failed."""
    stdout = stdout or sys.stdout
    stderr = stderr or sys.stderr
    environ = os.environ if environ is None else environ
    argparse.ArgumentParser(prog=prog).parse_args(argv)
    try:
        settings = environment(environ)
        measure(settings, stdout)
    except (InputError, BenchError, WaveError, ScheduleError, ValueError, model.ModelError) as error:
        print(f"{prog}: error: {error}", file=stderr)
        return 1
    return 0


def main(argv=None, environ=None, stdout=None, stderr=None):
    return run_command("levwake.model_bench", measure, argv, environ, stdout, stderr)


if __name__ == "__main__":
    sys.exit(main())
