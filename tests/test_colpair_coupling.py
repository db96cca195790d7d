import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("colpair_coupling", ROOT / "scripts" / "colpair_coupling.py")
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)


def table():
    _, capacitors = coupling.read_extraction(CASES / "colpair_extracted_small.spice")
    return coupling.coupling(capacitors, ["rbl", "rblr"])


def test_known_couplings():
    result = table()
    assert result["twl"]["rbl"] == 0
    assert result["rwl0"]["rbl"] == pytest.approx(0.15e-15)
    assert result["rwl0"]["rblr"] == pytest.approx(0.3e-15)
    assert result["vss"]["rblr"] == pytest.approx(40e-15)
    assert result["vdd"]["rblr"] == pytest.approx(10e-15)
    # each bitline sees the other, from either end of the one capacitor
    assert result["rblr"]["rbl"] == pytest.approx(0.1e-15)
    assert result["rbl"]["rblr"] == pytest.approx(0.1e-15)
    # rwl0 to twl touches neither bitline
    assert result["twl"]["rblr"] == pytest.approx(0.5e-15)


def test_report_totals():
    text = coupling.report(CASES / "colpair_extracted_small.spice", ["rbl", "rblr"])
    total = next(line for line in text.splitlines() if line.split()[0] == "total" and len(line.split()) == 3)
    assert [float(value) for value in total.split()[1:]] == pytest.approx([2.25, 50.902])
    port = next(line for line in text.splitlines() if line.startswith("total port"))
    assert [float(value) for value in port.split()[2:]] == pytest.approx([0.25, 0.9])


def test_unit_suffixes():
    assert coupling.farads("40f") == pytest.approx(40e-15)
    assert coupling.farads("0.5fF") == pytest.approx(0.5e-15)
    assert coupling.farads("2.0e-18") == pytest.approx(2e-18)


def test_garbled_value_fails():
    with pytest.raises(coupling.ExtractionError, match="not a number"):
        coupling.read_extraction(CASES / "colpair_extracted_garbled.spice")


def test_missing_file_fails(tmp_path):
    with pytest.raises(coupling.ExtractionError, match="no such file"):
        coupling.read_extraction(tmp_path / "levwake_colpair.spice")
    assert coupling.main([str(tmp_path / "levwake_colpair.spice")]) == 1


def test_unclosed_subcircuit_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".subckt levwake_colpair rbl rblr vss\nC0 rbl vss 1e-15\n")
    with pytest.raises(coupling.ExtractionError, match="no complete"):
        coupling.read_extraction(path)


def test_absent_bitline_fails():
    _, capacitors = coupling.read_extraction(CASES / "colpair_extracted_small.spice")
    with pytest.raises(coupling.ExtractionError, match="wbl"):
        coupling.coupling(capacitors, ["rbl", "wbl"])


def test_small_nets_summed():
    text = coupling.report(CASES / "colpair_extracted_small.spice", ["rbl", "rblr"], least=0.2e-15)
    lines = text.splitlines()
    assert not any(line.split()[0] == "x0_rs" for line in lines)
    summed = next(line for line in lines if line.split()[1:3] == ["smaller", "internal"])
    assert [float(value) for value in summed.split()[3:]] == pytest.approx([0.0, 0.002])
    total = next(line for line in lines if line.split()[0] == "total" and len(line.split()) == 3)
    assert [float(value) for value in total.split()[1:]] == pytest.approx([2.25, 50.902])


def row(text, net):
    return next(line.split() for line in text.splitlines() if line.split()[0] == net)


def test_replica_gate_lines_listed_under_the_minimum(tmp_path):
    path = tmp_path / "firing.spice"
    path.write_text(".subckt levwake_colpair rbl rblr twl firing wbl vss\n"
                    "C0 rbl vss 2f\nC1 rblr vss 40f\nC2 firing rblr 0.02f\nC3 twl rblr 0.03f\n"
                    "C4 wbl rbl 0.01f\nC5 firing vss 3f\n.ends levwake_colpair\n")
    text = coupling.report(path, ["rbl", "rblr"], least=0.1e-15)
    assert row(text, "firing")[1:] == ["port", "0.000", "0.020"]
    assert row(text, "twl")[1:] == ["port", "0.000", "0.030"]
    assert not any(line.split()[0] == "wbl" for line in text.splitlines())


def test_replica_gate_line_without_coupling_reads_zero(tmp_path):
    path = tmp_path / "apart.spice"
    path.write_text(".subckt levwake_colpair rbl rblr firing vss\nC0 rbl vss 2f\nC1 rblr vss 40f\n"
                    "C2 firing vss 3f\n.ends levwake_colpair\n")
    text = coupling.report(path, ["rbl", "rblr"])
    assert row(text, "firing")[1:] == ["port", "0.000", "0.000"]
    assert not any(line.split()[0] == "twl" for line in text.splitlines())
