"""Coupling capacitances of the column pair's read bitlines, from its extracted netlist.

Run: python3 scripts/colpair_coupling.py [extracted.spice] [--nets rbl rblr] [--min 0.05]
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# signoff run --only pex leaves the first, signoff extract the second
DEFAULTS = [ROOT / "build" / "signoff" / "colpair" / "netlists" / "levwake_colpair.spice",
            ROOT / "build" / "extracted" / "levwake_colpair.spice"]
SUPPLIES = ("vdd", "vss", "0")
# the replica's own gate lines: listed whatever their size, and at zero where no capacitor reaches them
LISTED = ("twl", "firing")
SUFFIXES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6}


class ExtractionError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnuma])?f?", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES[match.group(2) or ""]


def read_extraction(path):
    """Ports and capacitors (net, net, farads) of the one subcircuit in an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file")
    ports, capacitors, inside, closed = None, [], False, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise ExtractionError(f"{path}:{number}: a second subcircuit")
            ports, inside = fields[2:], True
        elif keyword == ".ends":
            if not inside:
                raise ExtractionError(f"{path}:{number}: .ends without .subckt")
            inside, closed = False, True
        elif fields[0].startswith("+"):
            raise ExtractionError(f"{path}:{number}: continuation lines are not read")
        elif keyword.startswith("c"):
            if not inside:
                raise ExtractionError(f"{path}:{number}: capacitor outside the subcircuit")
            if len(fields) != 4:
                raise ExtractionError(f"{path}:{number}: capacitor line with {len(fields)} fields")
            try:
                value = farads(fields[3])
            except ValueError:
                raise ExtractionError(f"{path}:{number}: capacitance '{fields[3]}' is not a number") from None
            if value < 0:
                raise ExtractionError(f"{path}:{number}: negative capacitance")
            capacitors.append((fields[1], fields[2], value))
        elif not inside:
            raise ExtractionError(f"{path}:{number}: unexpected line outside the subcircuit")
    if ports is None or not closed:
        raise ExtractionError(f"{path}: no complete .subckt")
    if not capacitors:
        raise ExtractionError(f"{path}: no capacitors, so this is not a capacitance extraction")
    return ports, capacitors


def coupling(capacitors, victims):
    """{other net: {victim: farads}} for every capacitor that touches a victim."""
    table = {}
    for a, b, value in capacitors:
        for victim, other in ((a, b), (b, a)):
            if victim in victims and other != victim:
                table.setdefault(other, dict.fromkeys(victims, 0.0))[victim] += value
    for victim in victims:
        if not any(row[victim] for row in table.values()):
            raise ExtractionError(f"net {victim} has no capacitance in the extraction")
    return table


def kind(net, ports):
    if net in SUPPLIES:
        return "supply"
    return "port" if net in ports else "internal"


def report(path, victims, least=0.0):
    """The coupling table; nets under least (farads) to every victim are summed per kind."""
    ports, capacitors = read_extraction(path)
    table = coupling(capacitors, victims)
    for net in LISTED:
        if net in ports and net not in victims:
            table.setdefault(net, dict.fromkeys(victims, 0.0))
    width = max([len(net) for net in table] + [len(f"{len(table)} smaller")]) + 2
    head = f"{'net':<{width}}{'kind':<10}" + "".join(f"{victim + ' (fF)':>12}" for victim in victims)
    lines = [f"coupling from {path}", head]
    order = sorted(table, key=lambda net: (["supply", "port", "internal"].index(kind(net, ports)),
                                           -max(table[net].values()), net))
    small = {}
    for net in order:
        if net not in LISTED and max(table[net].values()) < least:
            small.setdefault(kind(net, ports), []).append(net)
            continue
        values = "".join(f"{table[net][victim] * 1e15:>12.3f}" for victim in victims)
        lines.append(f"{net:<{width}}{kind(net, ports):<10}" + values)
    for group, nets in small.items():
        sums = "".join(f"{sum(table[net][victim] for net in nets) * 1e15:>12.3f}" for victim in victims)
        lines.append(f"{f'{len(nets)} smaller':<{width}}{group:<10}" + sums)
    for group in ("supply", "port", "internal"):
        sums = [sum(row[victim] for net, row in table.items() if kind(net, ports) == group) for victim in victims]
        lines.append(f"{'total ' + group:<{width + 10}}" + "".join(f"{value * 1e15:>12.3f}" for value in sums))
    sums = [sum(row[victim] for row in table.values()) for victim in victims]
    lines.append(f"{'total':<{width + 10}}" + "".join(f"{value * 1e15:>12.3f}" for value in sums))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extraction", nargs="?", type=Path, help="extracted netlist of levwake_colpair")
    parser.add_argument("--nets", nargs="+", default=["rbl", "rblr"], help="nets whose coupling is listed")
    parser.add_argument("--min", type=float, default=0.0, metavar="FF",
                        help="nets under this coupling (fF) to every listed net are summed by kind")
    args = parser.parse_args(argv)
    path = args.extraction
    if path is None:
        found = [candidate for candidate in DEFAULTS if candidate.is_file()]
        if not found:
            print("error: no extraction of levwake_colpair under build/; run "
                  "`signoff run signoff/colpair.toml --only drc,lvs,pex` first", file=sys.stderr)
            return 2
        path = found[0]
    try:
        print(report(path, args.nets, args.min * 1e-15))
    except ExtractionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
