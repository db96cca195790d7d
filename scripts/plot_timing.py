"""Draws the datasheet's timing diagram from one macro bench run's waveform.

Run: python3 scripts/plot_timing.py RUN_FOLDER [-o doc/datasheet/timing_diagram.png], where RUN_FOLDER
holds the macro_wave.txt of `signoff sim signoff/levwake.toml macro --corner tt`.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from levwake.macro_figures import WAVE_FILE  # noqa: E402
from levwake.schedule import default_path, read_schedule  # noqa: E402
from levwake.waves import WaveError, read_waves, rising  # noqa: E402

OUTPUT = ROOT / "doc" / "datasheet" / "timing_diagram.png"
NS = 1e-9
CODE_BITS = 4
DPI = 100

# the first wake with its search and first writes, and one read with its internal edges
WAKE_TRACES = ["clk", "wake", "fire", "twl", "early", "code", "ready", "pin_we"]
READ_TRACES = ["clk", "pin_ce", "twl", "rwl", "se", "q"]
LABELS = {"pin_we": "WE", "pin_ce": "CE", "rwl": "RWL of the row", "q": "Q of a changing bit"}


class PlotError(Exception):
    pass


def windows(schedule):
    """(start, stop) in ns of the wake panel and of the read panel, and the read's cycle entry."""
    wake = next((entry for entry in schedule.events if entry.op == "wake_up"), None)
    if wake is None:
        raise PlotError(f"{schedule.path}: no wake")
    writes = [entry for entry in schedule.cycles if entry.op == "write" and entry.t_ns > wake.t_ns]
    reads = schedule.reads("checker_read")
    if not writes or len(reads) < 2:
        raise PlotError(f"{schedule.path}: no write after the wake or fewer than two checkerboard reads")
    half = schedule.period_ns / 2
    wake_panel = (wake.t_ns - half, writes[0].t_ns + schedule.period_ns)
    read = reads[1]
    return wake_panel, (read.t_ns - half / 2, read.t_ns + schedule.period_ns), read


def changing_bit(schedule, read):
    """The lowest bit whose value the read changes from the read before it."""
    reads = schedule.reads()
    before = reads[reads.index(read) - 1]
    moved = read.data ^ before.data
    if not moved:
        raise PlotError(f"{schedule.path}: the read in cycle {read.cycle} changes no bit")
    return (moved & -moved).bit_length() - 1


def trace(wave, name, read, bit, vdd):
    if name == "code":
        levels = [wave[f"code{index}"] > vdd / 2 for index in range(CODE_BITS)]
        return sum(level.astype(int) << index for index, level in enumerate(levels)), True
    if name == "rwl":
        return wave[f"rwl{read.address}"] / vdd, False
    if name == "q":
        return wave[f"q{bit}"] / vdd, False
    return wave[name] / vdd, False


def draw(run_folder, schedule, output):
    wave = read_waves(Path(run_folder) / WAVE_FILE, scale="time")
    vdd = float(np.max(wave["clk"]))
    if vdd <= 0:
        raise PlotError("CLK never rises")
    wake_panel, read_panel, read = windows(schedule)
    bit = changing_bit(schedule, read)
    time = wave.time / NS

    clock = rising(wave.time, wave["clk"], vdd / 2) / NS
    figure, axes = plt.subplots(1, 2, figsize=(10, 4.2), dpi=DPI, gridspec_kw={"width_ratios": [2.2, 1]})
    for axis, (start, stop), names in ((axes[0], wake_panel, WAKE_TRACES), (axes[1], read_panel, READ_TRACES)):
        inside = (time >= start) & (time <= stop)
        for row, name in enumerate(names):
            values, numeric = trace(wave, name, read, bit, vdd)
            offset = 1.5 * (len(names) - 1 - row)
            if numeric:
                # the code as each rising clock edge sees it, so the bits' skew shows no false value
                edges = clock[(clock >= start) & (clock <= stop)]
                seen = [int(values[np.searchsorted(time, edge)]) for edge in edges]
                axis.step([start, *edges, stop], offset + np.array([seen[0], *seen, seen[-1]]) / 16,
                          where="post", color="#333333", lw=1)
                for index, (edge, code) in enumerate(zip(edges, seen)):
                    if index == 0 or code != seen[index - 1]:
                        axis.text(edge + 0.3, offset + 0.25, str(code), fontsize=7)
            else:
                axis.plot(time[inside], offset + values[inside], color="#1f77b4", lw=1)
            axis.text(start, offset + 0.5, LABELS.get(name, name.upper()) + " ", ha="right", va="center",
                      fontsize=8)
        axis.set_xlim(start, stop)
        axis.set_yticks([])
        axis.set_xlabel("time (ns)")
        for side in ("left", "right", "top"):
            axis.spines[side].set_visible(False)

    ready = rising(wave.time, wave["ready"], vdd / 2) / NS
    ready = ready[(ready > wake_panel[0]) & (ready < wake_panel[1])]
    if not len(ready):
        raise PlotError("READY does not rise in the wake panel")
    axes[0].set_title(f"wake, search and the first writes; READY at {ready[0]:.1f} ns", fontsize=9)
    rise = clock[clock >= read.t_ns - 1][0]
    axes[1].set_title(f"read of row {read.address}, CLK at {rise:.1f} ns", fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("-o", "--output", type=Path, default=OUTPUT)
    parser.add_argument("--schedule", type=Path, default=default_path("macro"))
    arguments = parser.parse_args(argv)
    try:
        draw(arguments.run_folder, read_schedule(arguments.schedule), arguments.output)
    except (PlotError, WaveError, OSError) as error:
        print(f"plot_timing: error: {error}", file=sys.stderr)
        return 1
    print(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
