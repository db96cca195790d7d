import re

import numpy as np
import pytest

from levwake import model, model_bench

SETTINGS = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_VDD": 1.62,
            "SIGNOFF_TEMP": -40.0, "PDK_ROOT": "/kit"}
TEMPERATURES = (-40, 25, 125)

DECK = """Small deck
* by hand: ngspice -b small.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../../netlist/levwake_bitcell.sp
vvdd vdd 0 {vdd}
bsink out 0 i = pwl(v(out), 0, 0,
+ 1.8, 1e-4)
.control
set vdd = "1.8"
* each run
set name = "p25"
op
wrdata out_{$name}.txt v(out)
.endc
.end
"""


def rendered():
    plan = [(temperature, (0, model.CODES - 1)) for temperature in TEMPERATURES]
    sinks = [(temperature, (0.0, 1.62), (0.0, 4e-4)) for temperature in TEMPERATURES]
    return {
        "blocks": model_bench.blocks_deck(SETTINGS, TEMPERATURES),
        "fire": model_bench.path_deck(SETTINGS, plan, "fire"),
        "held": model_bench.path_deck(SETTINGS, plan, "held"),
        "inverter": model_bench.inverter_deck(SETTINGS, sinks),
        "line": model_bench.line_deck(SETTINGS, -40.0),
    }


def test_decks_take_the_corner():
    for name, text in rendered().items():
        lines = text.splitlines()
        assert lines[0].startswith("Levwake model bench"), name
        assert lines.index(".include /run/header.spice") < lines.index(".include /run/cells.spice"), name
        assert not re.search(r"^\.lib|^\.param vdd|netlist/", text, re.MULTILINE), name
        assert 'set vdd = "1.8"' not in text, name


def test_runs_repeat_with_their_settings():
    decks = rendered()
    assert decks["fire"].count("\ntran ") == 2 * len(TEMPERATURES)
    assert 'set code = "15"\n' in decks["held"] and 'set c3 = "1.62"\n' in decks["held"]
    # the held read runs with the firing cells on, then off
    assert decks["held"].count("\ntran ") == 4 * len(TEMPERATURES)
    assert decks["held"].count('set cells = "1.62"\nset kind = "held"\n') == 2 * len(TEMPERATURES)
    assert decks["held"].count('set cells = "0"\nset kind = "read"\n') == 2 * len(TEMPERATURES)
    assert decks["line"].count("\ntran ") == model.CODES
    assert 'set temperature = "-40.0"' in decks["line"]
    assert decks["blocks"].count("\noption temp=$temperature") == len(TEMPERATURES)
    assert 'set biases = ( "0.8100" "0.9720" "1.1340" "1.2960" "1.4580" "1.6200" )' in decks["blocks"]
    assert 'set gate_high = "1.620002"' in decks["blocks"]


def test_inverter_sinks_replace_the_decks_own():
    text = rendered()["inverter"]
    assert text.count("\nbsink_") == len(TEMPERATURES) and "\n+ " not in text
    assert "bsink_m40 rblr 0 i = v(en_m40) * (time > 6.0n) * pwl(v(rblr), 0.0000, 0.000000e+00" in text


def netlist_lines(name):
    return [line for statement in model_bench.Deck(name).netlist for line in statement]


def test_firing_cells_conduct_in_both_timing_decks():
    fire, held = netlist_lines("fire.sp"), netlist_lines("held.sp")
    assert "vfire fire 0 {vdd}" in fire and "xwlf fire 0 vdd firing wwlf vdd 0 levwake_wl_driver" in fire
    assert "vfire fire 0 0" in held and "vready ready 0 {vdd}" in held
    assert "vfire_cells fire_cells 0 {vdd}" in held
    assert "xwlf fire_cells 0 vdd firing wwlf vdd 0 levwake_wl_driver" in held


def test_fire_and_held_decks_share_their_path():
    def circuit(name):
        own = ("*", "vce ", "vready ", "vfire", "vhold_")
        return [line.replace("xwlf fire_cells ", "xwlf fire ") for line in netlist_lines(name)
                if line.strip() and not line.startswith(own)]

    assert circuit("fire.sp") == circuit("held.sp")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="absent.sp"):
        model_bench.Deck("absent.sp", tmp_path)


def test_small_deck_renders(tmp_path):
    (tmp_path / "small.sp").write_text(DECK)
    text = model_bench.Deck("small.sp", tmp_path).render(
        SETTINGS, {"vdd": "1.62"}, [{"name": "m40"}, {"name": "p125"}], {"bsink": ["bsink out 0 1u"]})
    assert text.count("wrdata out_{$name}.txt") == 2
    assert 'set name = "m40"' in text and 'set name = "p125"' in text and 'set vdd = "1.62"' in text
    assert "bsink out 0 1u" in text and "+ 1.8" not in text


@pytest.mark.parametrize("common, runs, message", [
    ({}, [{"name": "m40"}], "left at the deck's own values: vdd"),
    ({"vdd": "1.62", "supply": "1.62"}, [{"name": "m40"}], "does not have: supply"),
    ({"vdd": "1.62"}, [{}], "left at the deck's own values: name"),
    ({"vdd": "1.62"}, [], "no runs"),
    ({"vdd": "1.62 V"}, [{"name": "m40"}], "space"),
])
def test_unreplaced_or_unknown_settings_fail(tmp_path, common, runs, message):
    (tmp_path / "small.sp").write_text(DECK)
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.Deck("small.sp", tmp_path).render(SETTINGS, common, runs)


@pytest.mark.parametrize("old, new, message", [
    ("wrdata out_{$name}.txt", "wrdata out_{$label}.txt", "never sets: label"),
    (".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n", "", "one .lib"),
    ("levwake_bitcell.sp", "levwake_slice.sp", "not a leaf cell"),
    (".control\n", "", "one .control"),
    ("Small deck\n", ".title\n", "title"),
    ("* each run\n", "* each run\nset vdd = \"1.8\"\n", "both before and after"),
])
def test_broken_deck_fails(tmp_path, old, new, message):
    (tmp_path / "small.sp").write_text(DECK.replace(old, new))
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.Deck("small.sp", tmp_path).render(SETTINGS, {"vdd": "1.62"}, [{"name": "m40"}])


def test_replacing_a_missing_element_fails(tmp_path):
    (tmp_path / "small.sp").write_text(DECK)
    with pytest.raises(model_bench.BenchError, match="no element bload"):
        model_bench.Deck("small.sp", tmp_path).render(SETTINGS, {"vdd": "1.62"}, [{"name": "m40"}], {"bload": []})


def write_slice_waves(folder, ready_ns, code_ns):
    """A slice run whose READY rises at ready_ns, whose code moves from 5 to 4 at code_ns, and
    whose selected-zero read times SE 600 ps after TWL."""
    from levwake.margin_figures import COLUMNS, WAVE_FILE, only_read
    from levwake.schedule import default_path, read_schedule

    schedule = read_schedule(default_path("margin"))
    read = only_read(schedule, "selected_zero").t_ns
    edge = 0.05
    steps = {"ready": [(ready_ns, 1)], "clk": [(read, 1), (read + schedule.period_ns / 2, 0)],
             "twl": [(read + 1.0, 1)], "se": [(read + 1.6, 1)], "code0": [(code_ns, 0)], "code2": [(0, 1)]}
    starts = {"code0": 1}
    breaks = sorted({0.0, schedule.duration_ns} | {t + d for pairs in steps.values() for t, _ in pairs
                                                   for d in (0, edge)})
    time = np.array(breaks)

    def signal(name):
        level, points = starts.get(name, 0), []
        for t, value in steps.get(name, []):
            points += [(t, level), (t + edge, value)]
            level = value
        if not points:
            return np.full(len(time), 1.8 * level)
        ts, vs = zip(*points)
        return 1.8 * np.interp(time, ts, vs)

    names = COLUMNS
    rows = np.column_stack([time * 1e-9] + [signal(name) for name in names])
    lines = ["time " + " ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / WAVE_FILE).write_text("\n".join(lines) + "\n")
    sed = np.column_stack([time * 1e-9, signal("se")])
    (folder / model_bench.SED_FILE).write_text(
        "time xs.xarb.sed\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in sed) + "\n")
    return read


def test_slice_code_is_read_where_the_read_starts(tmp_path):
    from levwake.margin_figures import only_read
    from levwake.schedule import default_path, read_schedule

    schedule = read_schedule(default_path("margin"))
    read = only_read(schedule, "selected_zero").t_ns
    # the code bits still moving as READY crosses half vdd
    ready = read - 2 * schedule.period_ns + 0.1
    write_slice_waves(tmp_path, ready, ready + 0.02)
    code, se = model_bench.slice_times(tmp_path, 1.8)
    assert code == 4
    assert se == pytest.approx(600e-12, abs=1e-15)


def test_slice_read_before_ready_fails(tmp_path):
    from levwake.margin_figures import only_read
    from levwake.schedule import default_path, read_schedule

    read = only_read(read_schedule(default_path("margin")), "selected_zero").t_ns
    write_slice_waves(tmp_path, read + 5, read + 5)
    with pytest.raises(model_bench.BenchError, match="before READY"):
        model_bench.slice_times(tmp_path, 1.8)


@pytest.mark.parametrize("ports", [
    "code0 code1 code2 code3 fire ready fault arb_rst",
    "code3 code2 code1 code0 arb_rst fault ready fire",
])
def test_held_controller_follows_the_ports(ports):
    text = model_bench.held_controller(f"xctrl vdrv 0 clk wake early {ports} levwake_ctrl_bridge", 6)
    sources = [line.split()[1] for line in text.splitlines() if line.startswith("vh_")]
    assert sources == ports.split()
    assert "vh_code1 code1 0 {1 * vdd}" in text and "vh_fire fire 0 {0 * vdd}" in text
    assert "vh_ready ready 0 {1 * vdd}" in text


@pytest.mark.parametrize("ports", [
    "code0 code1 code2 code3 fire ready fault arb_rst trim",
    "code0 code1 code2 fire ready fault arb_rst",
])
def test_held_controller_refuses_other_ports(ports):
    with pytest.raises(model_bench.BenchError, match="controller's ports"):
        model_bench.held_controller(f"xctrl vdrv 0 clk wake early {ports} levwake_ctrl_bridge", 6)
