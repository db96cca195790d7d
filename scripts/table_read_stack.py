"""Read-stack current and leakage, and hold leakage of the storage devices, at the five corners.

Writes tables/read_stack.csv. Run: python3 scripts/table_read_stack.py
"""

import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402

WIDTHS = [0.42, 0.55, 0.84]
LENGTHS = [0.15, 0.18, 0.25, 0.35]


def body():
    lines = ["vdd vdd 0 {vdd}"]
    for width, length in itertools.product(WIDTHS, LENGTHS):
        tag = f"w{int(width * 100)}l{int(length * 100)}"
        # read stack on: wordline and storage node high, bitline precharged
        lines += [f"von_{tag} vdd on_{tag} 0",
                  kit.device(f"a_{tag}", "nfet", f"on_{tag}", "vdd", f"mo_{tag}", "0", width, length),
                  kit.device(f"d_{tag}", "nfet", f"mo_{tag}", "vdd", "0", "0", width, length)]
        # read stack off: wordline low, storage node high (the leakiest unselected cell)
        lines += [f"voff_{tag} vdd off_{tag} 0",
                  kit.device(f"b_{tag}", "nfet", f"off_{tag}", "0", f"mf_{tag}", "0", width, length),
                  kit.device(f"e_{tag}", "nfet", f"mf_{tag}", "vdd", "0", "0", width, length)]
        # single off nfet and pfet with full drain bias
        lines += [f"vn_{tag} vdd n_{tag} 0", kit.device(f"n_{tag}", "nfet", f"n_{tag}", "0", "0", "0", width, length)]
        lines += [f"vp_{tag} p_{tag} 0 0", kit.device(f"p_{tag}", "pfet", f"p_{tag}", "vdd", "vdd", "vdd", width, length)]
    lines += [".control", "op"]
    for width, length in itertools.product(WIDTHS, LENGTHS):
        tag = f"w{int(width * 100)}l{int(length * 100)}"
        for kind in ("on", "off", "n", "p"):
            source = {"on": "von", "off": "voff", "n": "vn", "p": "vp"}[kind]
            lines += [f"let {kind}_{tag} = abs(i({source}_{tag}))", f"print {kind}_{tag}"]
    lines += [".endc"]
    return "\n".join(lines)


def main():
    rows = []
    for corner in kit.CORNERS:
        values = kit.run(body(), corner, f"/tmp/levwake_tables/read_stack/{corner}")
        for width, length in itertools.product(WIDTHS, LENGTHS):
            tag = f"w{int(width * 100)}l{int(length * 100)}"
            rows.append({"corner": corner, "w_um": width, "l_um": length,
                         "read_ua": round(values[f"on_{tag}"] * 1e6, 3),
                         "stack_leak_na": round(values[f"off_{tag}"] * 1e9, 4),
                         "nfet_off_na": round(values[f"n_{tag}"] * 1e9, 4),
                         "pfet_off_na": round(values[f"p_{tag}"] * 1e9, 4)})
    kit.write_table("read_stack", rows, "scripts/table_read_stack.py from the kit's models")


if __name__ == "__main__":
    main()
