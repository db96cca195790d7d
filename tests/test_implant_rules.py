import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "tap_implant.patch"

spec = importlib.util.spec_from_file_location("implant_rules", ROOT / "scripts" / "implant_rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def draw(scripts, out):
    subprocess.run([sys.executable, str(scripts / "draw_colpair.py"), str(out)], check=True,
                   capture_output=True, text=True)
    return out


def block(path, implant, enclosure, tap=False, other=None):
    """One 1.0 x 0.5 um diffusion (or tap) at the origin under an implant that encloses it by
    `enclosure` on the left and 0.2 on the other sides; `other` adds a far shape on another layer."""
    lib = gdstk.Library("case", unit=1e-6, precision=1e-9)
    cell = lib.new_cell("case")
    layer = rules.TAP if tap else rules.DIFF
    cell.add(gdstk.rectangle((0, 0), (1.0, 0.5), layer=layer[0], datatype=layer[1]))
    cell.add(gdstk.rectangle((-enclosure, -0.2), (1.2, 0.7), layer=implant[0], datatype=implant[1]))
    if other:
        cell.add(gdstk.rectangle((5, 5), (6, 6), layer=other[0], datatype=other[1]))
    lib.write_gds(str(path))
    return path


def counts(path):
    _, regions, dbu = rules.read_layers(path)
    return {rule: len(found) for rule, found in rules.markers(regions, dbu).items()}


def test_drawn_column_pair_is_clean(tmp_path):
    gds = draw(ROOT / "scripts", tmp_path / "levwake_colpair.gds")
    lines, total = rules.report(gds)
    assert total == 0, "\n".join(lines)
    assert [line.split()[0] for line in lines] == ["nsd.5a", "psd.5a"]


def test_planted_tap_implant_gives_four_markers(tmp_path):
    copy = tmp_path / "scripts"
    copy.mkdir()
    for name in ("draw_colpair.py", "gen_colpair.py"):
        shutil.copy(ROOT / "scripts" / name, copy / name)
    subprocess.run(["git", "apply", str(PATCH)], cwd=tmp_path, check=True, capture_output=True, text=True)
    assert "DELIBERATE TEST BUG" in (copy / "draw_colpair.py").read_text()
    _, regions, dbu = rules.read_layers(draw(copy, tmp_path / "levwake_colpair.gds"))
    found = rules.markers(regions, dbu)
    assert found["psd.5a"] == []
    assert found["nsd.5a"] == [(3.777, 0.952), (3.777, 22.102), (8.237, 0.952), (8.237, 22.102)]


@pytest.mark.parametrize("implant, rule, tap", [
    (rules.NSDM, "nsd.5a", False),
    (rules.PSDM, "psd.5a", False),
    (rules.NSDM, "nsd.5a", True),
    (rules.PSDM, "psd.5a", True),
])
def test_enclosure_at_the_bar_and_under_it(tmp_path, implant, rule, tap):
    assert counts(block(tmp_path / "at.gds", implant, 0.125, tap))[rule] == 0
    assert counts(block(tmp_path / "under.gds", implant, 0.12, tap))[rule] == 1


def test_diffusion_is_judged_by_the_implant_it_touches(tmp_path):
    # nsdm encloses by 0.12, and a psdm far away dopes nothing: only nsd.5a sees it
    found = counts(block(tmp_path / "case.gds", rules.NSDM, 0.12, other=rules.PSDM))
    assert found == {"nsd.5a": 1, "psd.5a": 0}


def test_main_exit_codes(tmp_path, capsys):
    assert rules.main([str(block(tmp_path / "clean.gds", rules.NSDM, 0.2))]) == 0
    assert rules.main([str(block(tmp_path / "short.gds", rules.NSDM, 0.1))]) == 1
    assert "nsd.5a case: min. enclosure of diffusion or tap by nsdm 0.125 um: 1 at" in capsys.readouterr().out
    assert rules.main([str(tmp_path / "missing.gds")]) == 2
    assert rules.main([]) == 2


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.LayoutError, match="no such file"):
        rules.read_layers(tmp_path / "levwake_colpair.gds")


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(rules.LayoutError):
        rules.read_layers(path)


def bare(path, layer):
    """A layout of one square on one layer."""
    lib = gdstk.Library("case", unit=1e-6, precision=1e-9)
    lib.new_cell("case").add(gdstk.rectangle((0, 0), (1, 1), layer=layer[0], datatype=layer[1]))
    lib.write_gds(str(path))
    return path


@pytest.mark.parametrize("layer, message", [
    (rules.NSDM, "no diffusion"),
    (rules.DIFF, "no nsdm and no psdm"),
])
def test_layout_without_a_layer_fails(tmp_path, layer, message):
    with pytest.raises(rules.LayoutError, match=message):
        rules.read_layers(bare(tmp_path / "bare.gds", layer))
