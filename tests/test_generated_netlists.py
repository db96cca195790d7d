import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_netlists", ROOT / "scripts" / "gen_netlists.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlists_match_their_generator():
    for name, text in load_generator().texts().items():
        assert (ROOT / "netlist" / f"{name}.sp").read_text() == text, f"netlist/{name}.sp differs from scripts/gen_netlists.py"


def test_no_multiplier_on_own_subcircuits():
    for path in sorted((ROOT / "netlist").glob("*.sp")):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            words = line.lower().split()
            if words and words[0].startswith("x") and words[-1].startswith("levwake_"):
                assert not any(word.startswith("m=") for word in words), f"{path.name}:{number} has m="
