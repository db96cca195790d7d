"""Trip point of candidate skewed sense inverters at the five corners, from a DC sweep.

Writes tables/sense_trip.csv. Run: python3 scripts/table_trip.py
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402

# pfet w, pfet l, nfet w, nfet l
CANDIDATES = [
    (1.0, 0.18, 0.42, 0.15),
    (1.5, 0.18, 0.42, 0.35),
    (2.0, 0.18, 0.42, 0.5),
    (2.0, 0.25, 0.84, 0.5),
    (3.0, 0.18, 0.42, 0.5),
    (1.5, 0.18, 0.42, 1.0),
    (2.0, 0.18, 0.84, 1.0),
]


def body():
    lines = ["vdd vdd 0 {vdd}", "vin in 0 0"]
    for index, (pw, pl, nw, nl) in enumerate(CANDIDATES):
        lines.append(kit.device(f"p{index}", "pfet", f"out{index}", "in", "vdd", "vdd", pw, pl))
        lines.append(kit.device(f"n{index}", "nfet", f"out{index}", "in", "0", "0", nw, nl))
    lines.append(".dc vin 0 {vdd} 1m")
    for index in range(len(CANDIDATES)):
        lines.append(f".meas dc trip{index} find v(in) when v(out{index})={{vdd/2}}")
    return "\n".join(lines)


def main():
    rows = []
    for corner in kit.CORNERS:
        values = kit.run(body(), corner, f"/tmp/levwake_tables/trip/{corner}")
        vdd = kit.CORNERS[corner][1]
        for index, (pw, pl, nw, nl) in enumerate(CANDIDATES):
            trip = values[f"trip{index}"]
            rows.append({"corner": corner, "pfet": f"{pw}/{pl}", "nfet": f"{nw}/{nl}",
                         "trip_v": round(trip, 4), "trip_of_vdd": round(trip / vdd, 4)})
    kit.write_table("sense_trip", rows, "scripts/table_trip.py from the kit's models")


if __name__ == "__main__":
    main()
