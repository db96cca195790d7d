import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_generator(name="gen_netlists"):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlists_match_their_generator():
    for name, text in load_generator().texts().items():
        assert (ROOT / "netlist" / f"{name}.sp").read_text() == text, f"netlist/{name}.sp differs from scripts/gen_netlists.py"


def test_column_pair_matches_its_generator():
    text = load_generator("gen_colpair").colpair()
    assert (ROOT / "netlist" / "levwake_colpair.sp").read_text() == text, \
        "netlist/levwake_colpair.sp differs from scripts/gen_colpair.py"


def test_column_pair_holds_the_planned_devices():
    generator = load_generator("gen_colpair")
    devices = [line.split() for line in generator.colpair().splitlines() if line.startswith("x")]
    cells = 2 * (generator.ROWS + 2)
    stacks = (generator.LOAD_COLUMNS + generator.TRIM_COLUMNS) * (generator.ROWS + 2)
    assert len(devices) == 8 * cells + 2 * stacks + 3 * (2 + generator.LOAD_COLUMNS)
    firing = [fields for fields in devices if fields[0].endswith("_ra") and fields[2] == "twl"]
    assert len(firing) == len(generator.FIRING_ROWS) == 4
    assert all(fields[1] == "rblr" for fields in firing)
    # the replica's inverter drives trip and each sense-gate copy a net of its own, so LVS cannot
    # drop a copy as a shorted device
    inverters = [fields for fields in devices if fields[2] == "rblr" and fields[0].endswith(("_sp", "_sn"))]
    outputs = sorted(fields[1] for fields in inverters)
    assert outputs == sorted(2 * (["trip"] + [f"ld{k}" for k in range(generator.LOAD_COLUMNS)]))


def test_no_multiplier_on_own_subcircuits():
    for path in sorted((ROOT / "netlist").glob("*.sp")):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            words = line.lower().split()
            if words and words[0].startswith("x") and words[-1].startswith("levwake_"):
                assert not any(word.startswith("m=") for word in words), f"{path.name}:{number} has m="


def test_load_ports_are_stacks_with_inner_nodes_of_their_own():
    generator = load_generator("gen_colpair")
    devices = [line.split() for line in generator.colpair().splitlines() if line.startswith(("xl", "xt"))]
    access = [fields for fields in devices if fields[0].endswith("_ra")]
    storage = {fields[1]: fields for fields in devices if fields[0].endswith("_rd")}
    on_rblr = [fields for fields in access if fields[1] == "rblr"]
    assert len(on_rblr) == (generator.LOAD_COLUMNS + generator.TRIM_COLUMNS) * generator.ROWS
    inner = [fields[3] for fields in access]
    assert len(set(inner)) == len(inner)
    for fields in access:
        assert fields[2] == "vss"
        assert storage[fields[3]][2:4] == ["vdd", "vss"]
