import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "levwake.limits.toml"
COLUMNS = ["run", "bench", "where", "figure", "value"]
CODES = 16
MARGIN_FIGURE = "margin.margin_mv"
GAPS = (("margin_mv", "margin"), ("zero_gap_mv", "zero gap"), ("one_gap_mv", "one gap"))
SIZE = (5, 3.5)
DPI = 100
CORNER_COLOURS = {"tt": "#333333", "ss_cold": "#1f77b4", "ff_hot": "#d62728", "sf_cold": "#2ca02c", "fs_hot": "#ff7f0e"}
SPARE_COLOURS = ["#9467bd", "#8c564b", "#e377c2", "#17becf", "#bcbd22"]
SAMPLE = re.compile(r"(.+)_sample_(\d+)")
TAG = re.compile(r"([mp])(\d+)")
GUARD_STEPS = 1
THERMAL_CALIBRATION_TEMP = -40.0


class PlotError(Exception):
    pass


class Figures:
    def __init__(self, path):
        self.path = path
        self.values = {}
        self.runs = {}

    def add(self, run, bench, where, figure, value, line):
        key = (bench, where, figure)
        if key in self.values and self.values[key] != value:
            raise PlotError(
                f"{self.path}:{line}: {bench}.{figure} at {where} is {value:g} in run {run} "
                f"and {self.values[key]:g} in run {self.runs[key]}; collect one run of each bench"
            )
        self.values[key] = value
        self.runs[key] = run

    def get(self, bench, where, figure):
        try:
            return self.values[(bench, where, figure)]
        except KeyError:
            raise PlotError(f"{self.path}: no figure {bench}.{figure} at {where}") from None

    def wheres(self, bench):
        return {where for (name, where, _) in self.values if name == bench}

    def names(self, bench, where, prefix):
        return [figure[len(prefix):] for (name, place, figure) in self.values
                if name == bench and place == where and figure.startswith(prefix)]


def read_figures(path):
    if not path.is_file():
        raise PlotError(f"{path}: file not found")
    figures = Figures(path)
    lines = path.read_text().splitlines()
    rows = [(number, fields) for number, fields in enumerate(csv.reader(lines), start=1)
            if fields and not fields[0].startswith("#")]
    if not rows or rows[0][1] != COLUMNS:
        raise PlotError(f"{path}: header is not {','.join(COLUMNS)}")
    for number, fields in rows[1:]:
        if len(fields) != len(COLUMNS):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        run, bench, where, figure, text = fields
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}:{number}: {bench}.{figure} is not a number: '{text}'") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {bench}.{figure} is not finite: '{text}'")
        figures.add(run, bench, where, figure, value, number)
    return figures


def corner_key(corner):
    order = list(CORNER_COLOURS)
    return (order.index(corner) if corner in order else len(order), corner)


def colours(corners):
    spare = iter(SPARE_COLOURS * len(corners))
    return {corner: CORNER_COLOURS.get(corner) or next(spare) for corner in corners}


def model_corners(figures):
    corners = sorted((where for where in figures.wheres("model") if not SAMPLE.fullmatch(where)), key=corner_key)
    if not corners:
        raise PlotError(f"{figures.path}: no figure model.line_0_ps, the model bench has no corner")
    return corners


def temperature(tag, figure, corner):
    match = TAG.fullmatch(tag)
    if not match:
        raise PlotError(f"model.{figure}{tag} at {corner}: temperature tag '{tag}' is not m<deg> or p<deg>")
    degrees = int(match.group(2))
    return -degrees if match.group(1) == "m" else degrees


# delay line against code

def delay_code_data(figures):
    """The model's line delay and TRIP against code on the timing path, the slice's calibrated
    code on them."""
    data = {}
    for corner in model_corners(figures):
        line = [figures.get("model", corner, f"model_line_{code}_ps") for code in range(CODES)]
        trip = [figures.get("model", corner, f"model_trip_{code}_ps") for code in range(CODES)]
        code = figures.get("model", corner, "transistor_code")
        if code != int(code) or not 0 <= code < CODES:
            raise PlotError(f"{figures.path}: model.transistor_code at {corner} is {code:g}, not a code of the line")
        data[corner] = (line, trip, int(code))
    return data


def plot_delay_code(data):
    fig, ax = plt.subplots(figsize=SIZE)
    palette = colours(list(data))
    codes = np.arange(CODES)
    for corner, (line, trip, code) in data.items():
        colour = palette[corner]
        ax.plot(codes, line, color=colour, marker=".", markersize=4, linewidth=1.2, label=corner)
        ax.plot(codes, trip, color=colour, linestyle="--", linewidth=0.9)
        ax.plot(code, line[code], "o", markersize=8, markerfacecolor="none", markeredgecolor=colour, markeredgewidth=1.4)
    handles, _ = ax.get_legend_handles_labels()
    handles += [Line2D([], [], color="grey", linewidth=1.2, label="SE, model"),
                Line2D([], [], color="grey", linestyle="--", linewidth=0.9, label="TRIP, model"),
                Line2D([], [], color="grey", marker="o", markerfacecolor="none", linestyle="none",
                       label="calibrated code, slice")]
    ax.set_xlabel("delay code")
    ax.set_ylabel("TWL to SE or TRIP at the arbiter (ps)")
    ax.set_xticks(codes[::3])
    ax.grid(alpha=0.3)
    ax.legend(handles=handles, fontsize=7, frameon=False)
    fig.tight_layout()
    return fig


# right code against temperature

def corner_temperatures(limits):
    if not limits.is_file():
        raise PlotError(f"{limits}: file not found")
    corners = tomllib.loads(limits.read_text()).get("corner", [])
    return {corner["name"]: float(corner["temp"]) for corner in corners if "name" in corner and "temp" in corner}


def code_temperature_data(figures, limits):
    """The model's right code against temperature at each corner, with the slice's right code (its
    searched code plus the guard step) at the corner's own temperature, and the thermal bench's
    at its calibration temperature where it ran."""
    temperatures = corner_temperatures(limits)
    data = {}
    for corner in model_corners(figures):
        model_tags = figures.names("model", corner, "model_right_")
        if len(model_tags) < 2:
            raise PlotError(
                f"{figures.path}: {len(model_tags)} figures model.model_right_<tag> at {corner}, "
                f"a curve needs two temperatures"
            )
        if corner not in temperatures:
            raise PlotError(f"{limits}: no temperature for corner {corner}")
        model = sorted((temperature(tag, "model_right_", corner), figures.get("model", corner, f"model_right_{tag}"))
                       for tag in model_tags)
        transistor = [(temperatures[corner], figures.get("model", corner, "transistor_code") + GUARD_STEPS)]
        if corner in figures.wheres("thermal"):
            transistor.append((THERMAL_CALIBRATION_TEMP, figures.get("thermal", corner, "cold_code") + GUARD_STEPS))
        data[corner] = (model, sorted(transistor))
    return data


def plot_code_temperature(data):
    fig, ax = plt.subplots(figsize=SIZE)
    palette = colours(list(data))
    for corner, (model, block) in data.items():
        colour = palette[corner]
        ax.plot(*zip(*model), color=colour, linewidth=1.2, label=corner)
        ax.plot(*zip(*block), "s", color=colour, markersize=5, markerfacecolor="none", markeredgewidth=1.2)
    handles, _ = ax.get_legend_handles_labels()
    handles += [Line2D([], [], color="grey", linewidth=1.2, label="model"),
                Line2D([], [], color="grey", marker="s", markerfacecolor="none", linestyle="none",
                       label="slice, searched code plus guard")]
    ax.set_xlabel("junction temperature (C)")
    ax.set_ylabel("right delay code")
    ax.yaxis.get_major_locator().set_params(integer=True)
    ax.grid(alpha=0.3)
    ax.legend(handles=handles, fontsize=7, frameon=False)
    fig.tight_layout()
    return fig


# margin over the mismatch samples

def margin_row(limits):
    if not limits.is_file():
        raise PlotError(f"{limits}: file not found")
    rows = [row for row in tomllib.loads(limits.read_text()).get("spec", []) if row.get("figure") == MARGIN_FIGURE]
    if len(rows) != 1 or "min" not in rows[0] or len(rows[0].get("corners", [])) != 1:
        raise PlotError(f"{limits}: expected one row of {MARGIN_FIGURE} with a min and one corner")
    return rows[0]["min"], rows[0]["corners"][0]


def margin_data(figures, limits):
    limit, corner = margin_row(limits)
    samples = sorted((int(match.group(2)), where) for where in figures.wheres("margin")
                     if (match := SAMPLE.fullmatch(where)) and match.group(1) == corner)
    if len(samples) < 2:
        raise PlotError(
            f"{figures.path}: {len(samples)} samples of {MARGIN_FIGURE} at {corner}_sample_<n>, "
            f"a spread needs two"
        )
    gaps = {name: np.array([figures.get("margin", where, name) for _, where in samples]) for name, _ in GAPS}
    return limit, corner, gaps


def plot_margin(limit, corner, gaps):
    fig, ax = plt.subplots(figsize=SIZE)
    margin = gaps["margin_mv"]
    low = margin.mean() - 3 * margin.std(ddof=1)

    # spread the points of a row by a fixed jitter, so the picture is the same every run
    jitter = np.random.default_rng(0).uniform(-0.15, 0.15, len(margin))
    for row, (name, label) in enumerate(GAPS):
        ax.plot(gaps[name], row + jitter, "o", markersize=3.5, alpha=0.7, color=SPARE_COLOURS[row])
    ax.axvline(limit, color="#d62728", linewidth=1.4, label=f"limit {limit:g} mV")
    ax.axvline(low, color="black", linestyle="--", linewidth=1.0, label=f"margin mean - 3 sigma {low:.1f} mV")
    ax.set_yticks(range(len(GAPS)), [label for _, label in GAPS])
    ax.set_ylim(len(GAPS) - 0.5, -0.5)
    ax.set_xlabel("bitline gap to sense trip at SE (mV)")
    ax.grid(axis="x", alpha=0.3)
    ax.legend(fontsize=7, frameon=False, title=f"{corner}, {len(margin)} mismatch samples", title_fontsize=7)
    fig.tight_layout()
    return fig


def main(argv=None, stderr=None):
    stderr = stderr or sys.stderr
    parser = argparse.ArgumentParser(prog="plot_datasheet", description="Datasheet plots from collected figures.")
    parser.add_argument("figures", type=Path, help="CSV from scripts/collect_figures.py")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    arguments = parser.parse_args(argv)

    # every plot's figures are read before the first file is written
    try:
        figures = read_figures(arguments.figures)
        plots = [
            ("delay_code.png", plot_delay_code, (delay_code_data(figures),)),
            ("code_temperature.png", plot_code_temperature, (code_temperature_data(figures, arguments.limits),)),
            ("margin_samples.png", plot_margin, margin_data(figures, arguments.limits)),
        ]
    except PlotError as error:
        print(f"plot_datasheet: error: {error}", file=stderr)
        print("plot_datasheet: no plot written", file=stderr)
        return 1

    arguments.output.mkdir(parents=True, exist_ok=True)
    for name, draw, data in plots:
        fig = draw(*data)
        fig.savefig(arguments.output / name, dpi=DPI)
        plt.close(fig)
        print(f"wrote {arguments.output / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
