import re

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
    assert decks["line"].count("\ntran ") == model.CODES
    assert 'set temperature = "-40.0"' in decks["line"]
    assert decks["blocks"].count("\noption temp=$temperature") == len(TEMPERATURES)
    assert 'set biases = ( "0.8100" "0.9720" "1.1340" "1.2960" "1.4580" "1.6200" )' in decks["blocks"]
    assert 'set gate_high = "1.620002"' in decks["blocks"]


def test_inverter_sinks_replace_the_decks_own():
    text = rendered()["inverter"]
    assert text.count("\nbsink_") == len(TEMPERATURES) and "\n+ " not in text
    assert "bsink_m40 rblr 0 i = v(en_m40) * (time > 6.0n) * pwl(v(rblr), 0.0000, 0.000000e+00" in text


def test_fire_and_held_decks_share_their_path():
    def circuit(name):
        deck = model_bench.Deck(name)
        own = ("vce ", "vready ", "vfire ", "vhold_")
        return [line for statement in deck.netlist for line in statement
                if line.strip() and not line.startswith(("*",) + own)]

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
