"""Macro and harness variants with one supply net for each block group, for bench/energy_split.sp.

Run: python3 scripts/gen_energy_split.py [--macro netlist/levwake_macro.sp]
         [--harness bench/macro_harness.inc] [--out build/energy_split]
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MACRO = "levwake_macro"
HARNESS = "levwake_harness"
SUFFIX = "_split"
SUPPLY = "vdd"

# group of each block; column 0 with its sense and the replica column are one drawn cell with one
# supply pin, so the column pair is a group of its own
GROUPS = {
    "levwake_predecoder": "predecoder",
    "levwake_wl_driver": "wordline",
    "levwake_colpair": "colpair",
    "levwake_column": "array",
    "levwake_sense": "sense",
    "levwake_sense_flop": "sense_flop",
    "levwake_write_driver": "write",
    "levwake_delay_line": "delay_line",
    "levwake_arbiter": "arbiter",
}
GROUP_ORDER = list(dict.fromkeys(GROUPS.values()))


class SplitError(Exception):
    pass


def supply_net(group):
    return f"{SUPPLY}_{group}"


def logical_lines(path):
    """(line number, fields) of each statement, continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"{path}: no such file")
    statements = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise SplitError(f"{path}:{number}: continuation with nothing to continue")
            statements[-1][1].extend(text[1:].split())
            continue
        statements.append((number, text.split()))
    return statements


def read_subckt(path, name):
    """Ports and body statements of subcircuit name in path."""
    ports, body, state = None, [], "before"
    for number, fields in logical_lines(path):
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
            if state != "before":
                raise SplitError(f"{path}:{number}: subcircuit {name} defined twice")
            ports, state = fields[2:], "inside"
        elif state == "inside":
            if keyword == ".subckt":
                raise SplitError(f"{path}:{number}: subcircuit inside {name}")
            if keyword == ".ends":
                state = "after"
            else:
                body.append((number, fields))
    if ports is None:
        raise SplitError(f"{path}: no subcircuit {name}")
    if state == "inside":
        raise SplitError(f"{path}: subcircuit {name} has no .ends")
    return ports, body


def instance_cell(fields):
    """Cell name of an instance line, the last field that is not a parameter."""
    names = [field for field in fields[1:] if "=" not in field]
    if len(names) < 2:
        raise SplitError(f"instance {fields[0]} has no cell name")
    return names[-1], len(names) - 1


def supply_position(cells_dir, cell, cache):
    """Position of the vdd pin among the ports of cell, read from its own schematic."""
    if cell not in cache:
        path = Path(cells_dir) / f"{cell}.sp"
        if not path.is_file():
            raise SplitError(f"{path}: no schematic to find the supply pin of {cell}")
        ports, _ = read_subckt(path, cell)
        if SUPPLY not in ports:
            raise SplitError(f"{path}: {cell} has no port {SUPPLY}")
        cache[cell] = (ports.index(SUPPLY), len(ports))
    return cache[cell]


def split_macro(path, cells_dir=None):
    """The split macro's text; every group must hold at least one block."""
    path = Path(path)
    cells_dir = Path(cells_dir) if cells_dir else path.parent
    ports, body = read_subckt(path, MACRO)
    if SUPPLY not in ports:
        raise SplitError(f"{path}: {MACRO} has no port {SUPPLY}")

    supply_pins, lines, used = {}, [], set()
    for number, fields in body:
        name = fields[0]
        kind = name[0].lower()
        if kind == "c":
            lines.append(" ".join(fields))
            continue
        if kind != "x":
            raise SplitError(f"{path}:{number}: {name} is neither a block instance nor a wire capacitor")
        cell, node_count = instance_cell(fields)
        if cell not in GROUPS:
            raise SplitError(f"{path}:{number}: instance {name} of {cell} belongs to no supply group")
        position, port_count = supply_position(cells_dir, cell, supply_pins)
        if node_count != port_count:
            raise SplitError(f"{path}:{number}: instance {name} has {node_count} nodes, {cell} has {port_count} ports")
        node = 1 + position
        if fields[node] != SUPPLY:
            raise SplitError(f"{path}:{number}: instance {name} has {fields[node]} on its {SUPPLY} pin, not {SUPPLY}")
        group = GROUPS[cell]
        used.add(group)
        fields = list(fields)
        fields[node] = supply_net(group)
        lines.append(" ".join(fields))

    empty = [group for group in GROUP_ORDER if group not in used]
    if empty:
        raise SplitError(f"{path}: no block in the supply group {', '.join(empty)}")
    header = [
        f"* generated by scripts/gen_energy_split.py from {display(path)}; edit the generator, not this file",
        f"* {MACRO}{SUFFIX}: {MACRO} with the {SUPPLY} pin of every block on its group's supply;",
        f"* {SUPPLY} keeps only the tie-offs of signal pins",
        "",
    ]
    return "\n".join(header + [wrap(f".subckt {MACRO}{SUFFIX}", with_supplies(ports))] + lines
                     + [f".ends {MACRO}{SUFFIX}", ""])


def split_harness(path, macro_ports):
    """The harness with the split macro in place of the macro and the group supplies as ports."""
    path = Path(path)
    ports, body = read_subckt(path, HARNESS)
    if SUPPLY not in ports:
        raise SplitError(f"{path}: {HARNESS} has no port {SUPPLY}")

    lines, macros = [], 0
    for number, fields in body:
        if fields[0][0].lower() == "x" and instance_cell(fields)[0] == MACRO:
            macros += 1
            nodes = fields[1:-1]
            if len(nodes) != len(macro_ports):
                raise SplitError(f"{path}:{number}: {fields[0]} has {len(nodes)} nodes, {MACRO} has {len(macro_ports)} ports")
            at = macro_ports.index(SUPPLY)
            if nodes[at] != SUPPLY:
                raise SplitError(f"{path}:{number}: {fields[0]} has {nodes[at]} on its {SUPPLY} pin, not {SUPPLY}")
            fields = [fields[0]] + with_supplies(nodes, at) + [MACRO + SUFFIX]
        lines.append(wrap(fields[0], fields[1:]))
    if macros != 1:
        raise SplitError(f"{path}: {macros} instances of {MACRO} in {HARNESS}, expected one")

    header = [
        f"* generated by scripts/gen_energy_split.py from {display(path)}; edit the generator, not this file",
        "",
    ]
    return "\n".join(header + [wrap(f".subckt {HARNESS}{SUFFIX}", with_supplies(ports))] + lines
                     + [f".ends {HARNESS}{SUFFIX}", ""])


def with_supplies(nodes, at=None):
    """nodes with the group supplies after the vdd node (at, or the one named vdd)."""
    at = nodes.index(SUPPLY) if at is None else at
    return nodes[:at + 1] + [supply_net(group) for group in GROUP_ORDER] + nodes[at + 1:]


def wrap(head, fields, width=100):
    lines, line = [], head
    for field in fields:
        if len(line) + 1 + len(field) > width:
            lines.append(line)
            line = "+"
        line += " " + field
    lines.append(line)
    return "\n".join(lines)


def display(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def generate(macro, harness, out):
    macro_text = split_macro(macro)
    harness_text = split_harness(harness, read_subckt(macro, MACRO)[0])
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{MACRO}{SUFFIX}.sp").write_text(macro_text)
    (out / f"{HARNESS}{SUFFIX}.inc").write_text(harness_text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--macro", type=Path, default=ROOT / "netlist" / f"{MACRO}.sp")
    parser.add_argument("--harness", type=Path, default=ROOT / "bench" / "macro_harness.inc")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "energy_split")
    arguments = parser.parse_args(argv)
    try:
        generate(arguments.macro, arguments.harness, arguments.out)
    except SplitError as error:
        print(f"gen_energy_split: error: {error}", file=sys.stderr)
        return 1
    print(f"gen_energy_split: {len(GROUP_ORDER)} supply groups in {display(arguments.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
