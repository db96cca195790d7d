"""Implant enclosure rules of a drawn block, which the kit's KLayout deck on this machine does not check.

nsd.5a and psd.5a: nsdm and psdm enclose the diffusion and tap that they dope by at least 0.125 um,
measured Euclidean (a corner of the diffusion counts its distance to the implant's corner). Each
diffusion or tap polygon is judged against each implant that it touches; there is no exception for
a butting edge, and the drawn blocks here have none.

Run: python3 scripts/implant_rules.py build/layout/levwake_colpair.gds
Prints one line a rule with its count of markers and where the first ones are, and exits 1 on any
marker, and 2 on a file that can't be read or that holds no diffusion or no implant.
"""

import sys
from pathlib import Path

import klayout.db as db

DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)
ENCLOSURE_UM = 0.125
RULES = (("nsd.5a", NSDM, "nsdm"), ("psd.5a", PSDM, "psdm"))
SHOWN = 4


class LayoutError(Exception):
    pass


def read_layers(path):
    """The top cell's merged diffusion, tap and implant regions, flattened, and the database unit."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: can't be read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    regions = {layer: region(layer) for layer in (DIFF, TAP, NSDM, PSDM)}
    if regions[DIFF].is_empty() and regions[TAP].is_empty():
        raise LayoutError(f"{path}: no diffusion and no tap in {top.name}")
    if regions[NSDM].is_empty() and regions[PSDM].is_empty():
        raise LayoutError(f"{path}: no nsdm and no psdm in {top.name}")
    return top.name, regions, layout.dbu


def markers(regions, dbu):
    """Each rule's markers as the centres (um) of the edge pairs that violate it."""
    doped = regions[DIFF] + regions[TAP]
    result = {}
    for rule, layer, _ in RULES:
        implant = regions[layer]
        inner = doped.interacting(implant)
        pairs = implant.enclosing_check(inner, round(ENCLOSURE_UM / dbu), False, db.Metrics.Euclidian)
        centres = []
        for pair in pairs.each():
            centre = pair.bbox().center()
            centres.append((round(centre.x * dbu, 3), round(centre.y * dbu, 3)))
        result[rule] = sorted(centres)
    return result


def report(path):
    """Lines of the report and the count of markers over all rules."""
    cell, regions, dbu = read_layers(path)
    lines, total = [], 0
    for rule, layer, name in RULES:
        found = markers(regions, dbu)[rule]
        total += len(found)
        where = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in found[:SHOWN])
        more = f" and {len(found) - SHOWN} more" if len(found) > SHOWN else ""
        text = f"{rule} {cell}: min. enclosure of diffusion or tap by {name} {ENCLOSURE_UM} um: "
        lines.append(text + (f"{len(found)} at {where}{more}" if found else "none"))
    return lines, total


def main(argv):
    if len(argv) != 1:
        print("usage: implant_rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        lines, total = report(argv[0])
    except LayoutError as error:
        print(f"implant_rules: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
