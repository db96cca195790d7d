import importlib.util
import io
from pathlib import Path

import pytest

from levwake import energy_split, stimulus

ROOT = Path(__file__).resolve().parent.parent
SCHEDULE = stimulus.energy_schedule()

spec = importlib.util.spec_from_file_location("gen_energy_split", ROOT / "scripts" / "gen_energy_split.py")
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)

# the supply pin sits at a different place in each cell, as it may in a real library
CELLS = {
    "levwake_predecoder": "clk a y ready vdd vss",
    "levwake_wl_driver": "rl wl row rwl wwl vdd vss",
    "levwake_colpair": "rbl rwl twl vss vdd",
    "levwake_column": "rbl rwl vdd vss",
    "levwake_sense": "vdd rbl pcb so vss",
    "levwake_sense_flop": "so se q vdd vss",
    "levwake_write_driver": "d wbl vdd vss",
    "levwake_delay_line": "twl se vdd vss",
    "levwake_arbiter": "se trip early vdd vss",
}

MACRO = """* synthetic macro
.subckt levwake_macro vss vdd clk a q0 q1 early
xpre clk a y rdy vdd vss levwake_predecoder
xwl0 y clk vdd rwl0 wwl0 vdd vss levwake_wl_driver
xwl1 y clk rdy rwl1
+ wwl1 vdd vss levwake_wl_driver
cwr0 rwl0 vss 12f
xcp rbl0 rwl0 twl vss vdd levwake_colpair
xcol1 rbl1 rwl0 vdd vss levwake_column
xsa1 vdd rbl1 pcb so1 vss levwake_sense
xsf1 so1 se q1 vdd vss levwake_sense_flop
xwr1 q0 wbl1 vdd vss levwake_write_driver
xdl twl se vdd vss levwake_delay_line
xarb se trip early vdd vss levwake_arbiter
.ends levwake_macro
"""

HARNESS = """.subckt levwake_harness vdd vdrv clk q0
xdrv clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xmacro 0 vdd clk a q0 q1 early levwake_macro
.ends levwake_harness
"""


def library(folder, macro=MACRO, cells=CELLS):
    folder = Path(folder)
    for cell, ports in cells.items():
        (folder / f"{cell}.sp").write_text(f".subckt {cell} {ports}\n.ends {cell}\n")
    (folder / "levwake_macro.sp").write_text(macro)
    (folder / "harness.inc").write_text(HARNESS)
    return folder / "levwake_macro.sp"


def instances(path):
    _, body = gen.read_subckt(path, "levwake_macro_split")
    return {fields[0]: fields for _, fields in body}


def test_supply_pins_to_groups(tmp_path):
    gen.generate(library(tmp_path), tmp_path / "harness.inc", tmp_path / "out")
    path = tmp_path / "out" / "levwake_macro_split.sp"
    ports, _ = gen.read_subckt(path, "levwake_macro_split")
    assert ports == ["vss", "vdd"] + [f"vdd_{group}" for group in gen.GROUP_ORDER] + ["clk", "a", "q0", "q1", "early"]

    split = instances(path)
    expected = {
        "xpre": "predecoder", "xwl0": "wordline", "xwl1": "wordline", "xcp": "colpair", "xcol1": "array",
        "xsa1": "sense", "xsf1": "sense_flop", "xwr1": "write", "xdl": "delay_line", "xarb": "arbiter",
    }
    for name, group in expected.items():
        cell = split[name][-1]
        supply = 1 + CELLS[cell].split().index("vdd")
        assert split[name][supply] == f"vdd_{group}"
        assert split[name].count(f"vdd_{group}") == 1

    # a signal pin tied to vdd stays on vdd, and wire capacitors are kept
    assert split["xwl0"][3] == "vdd"
    assert split["cwr0"] == ["cwr0", "rwl0", "vss", "12f"]
    assert sum("vdd" in fields for fields in split.values()) == 1


def test_harness(tmp_path):
    gen.generate(library(tmp_path), tmp_path / "harness.inc", tmp_path / "out")
    path = tmp_path / "out" / "levwake_harness_split.inc"
    ports, body = gen.read_subckt(path, "levwake_harness_split")
    supplies = [f"vdd_{group}" for group in gen.GROUP_ORDER]
    assert ports == ["vdd"] + supplies + ["vdrv", "clk", "q0"]
    macro = [fields for _, fields in body if fields[0] == "xmacro"][0]
    assert macro == ["xmacro", "0", "vdd"] + supplies + ["clk", "a", "q0", "q1", "early", "levwake_macro_split"]


def test_project_netlist(tmp_path):
    gen.generate(ROOT / "netlist" / "levwake_macro.sp", ROOT / "bench" / "macro_harness.inc", tmp_path)
    split = instances(tmp_path / "levwake_macro_split.sp")
    assert all(fields[-2] == "vss" for name, fields in split.items() if name.startswith("x"))
    groups = {fields[-3] for name, fields in split.items() if name.startswith("x")}
    assert groups == {f"vdd_{group}" for group in gen.GROUP_ORDER}


@pytest.mark.parametrize("old, new, message", [
    ("xarb se trip", "xspare a y vdd vss levwake_spare\nxarb se trip", "instance xspare of levwake_spare"),
    ("cwr0 rwl0 vss 12f", "rwr0 rwl0 vss 100", "rwr0 is neither"),
    ("xdl twl se vdd vss", "xdl twl se vdd_gated vss", "xdl has vdd_gated on its vdd pin"),
    ("xdl twl se vdd vss levwake_delay_line\n", "", "no block in the supply group delay_line"),
])
def test_macro_that_cannot_be_split(tmp_path, old, new, message):
    assert old in MACRO
    with pytest.raises(gen.SplitError, match=message):
        gen.split_macro(library(tmp_path, MACRO.replace(old, new)))


def test_missing_files(tmp_path):
    with pytest.raises(gen.SplitError, match="no such file"):
        gen.split_macro(tmp_path / "levwake_macro.sp")
    cells = dict(CELLS)
    del cells["levwake_arbiter"]
    with pytest.raises(gen.SplitError, match="no schematic to find the supply pin of levwake_arbiter"):
        gen.split_macro(library(tmp_path, cells=cells))


def test_command_fails(tmp_path, capsys):
    status = gen.main(["--macro", str(tmp_path / "none.sp"), "--out", str(tmp_path / "out")])
    assert status == 1
    assert "none.sp: no such file" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def write_currents(folder, charges_pc, ties_pc=0.0):
    """Each supply draws its charge (pC a read) as a steady current over the whole run."""
    period = SCHEDULE.period_ns * 1e-9
    names = ["time"] + [energy_split.column(group) for group in [energy_split.TIES] + energy_split.GROUPS]
    currents = [ties_pc * 1e-12 / period] + [charges_pc[group] * 1e-12 / period for group in energy_split.GROUPS]
    rows = [[t] + [-current for current in currents] for t in (0.0, SCHEDULE.duration_ns * 1e-9)]
    lines = [" " + " ".join(names)] + [" ".join(f"{value: .12e}" for value in row) for row in rows]
    (Path(folder) / energy_split.WAVE_FILE).write_text("\n".join(lines) + "\n")


def run(folder):
    schedule = Path(folder) / "schedule.csv"
    schedule.write_text(SCHEDULE.text("test"))
    stdout, stderr = io.StringIO(), io.StringIO()
    status = energy_split.main([str(folder), "--schedule", str(schedule)], {"SIGNOFF_VDD": "1.8"}, stdout, stderr)
    figures = dict(line.split(" = ") for line in stdout.getvalue().splitlines())
    return status, {name: float(value) for name, value in figures.items()}, stderr.getvalue()


def test_split_figures(tmp_path):
    charges = {group: 0.1 * (number + 1) for number, group in enumerate(energy_split.GROUPS)}
    write_currents(tmp_path, charges, ties_pc=0.001)
    status, figures, stderr = run(tmp_path)
    assert status == 0, stderr
    for group, charge in charges.items():
        assert figures[f"energy_{group}_pj"] == pytest.approx(1.8 * charge, abs=1e-4)
    assert figures["energy_ties_pj"] == pytest.approx(0.0018, abs=1e-4)
    assert figures["energy_sum_pj"] == pytest.approx(1.8 * sum(charges.values()), abs=1e-4)
    assert figures["energy_total_pj"] == pytest.approx(1.8 * (sum(charges.values()) + 0.001), abs=1e-4)


def test_sum_apart_from_total(tmp_path):
    charges = dict.fromkeys(energy_split.GROUPS, 0.2)
    write_currents(tmp_path, charges, ties_pc=0.05)
    status, figures, stderr = run(tmp_path)
    assert status == 1
    assert figures["energy_ties_pj"] == pytest.approx(0.09, abs=1e-4)
    assert "more than 1% apart" in stderr


def test_missing_wave(tmp_path):
    status, figures, stderr = run(tmp_path)
    assert (status, figures) == (1, {})
    assert "file not found" in stderr


def test_wrong_columns(tmp_path):
    write_currents(tmp_path, dict.fromkeys(energy_split.GROUPS, 0.2))
    path = tmp_path / energy_split.WAVE_FILE
    path.write_text(path.read_text().replace("i_arbiter", "i_spare", 1))
    status, figures, stderr = run(tmp_path)
    assert (status, figures) == (1, {})
    assert "expected columns" in stderr
