"""Delay-line delay against code, replica trip delay and calibrated code at the five corners.

Delays run from the timing wordline's 50% point to the 50% point of se and trip. The timing
wordline comes from a row's own driver. The calibrated code is the arbiter's, which judges se
after a copy of the column's sense-enable gate. Wire capacitances are nominal at every corner.

Writes tables/delay_line.csv. Run: python3 scripts/table_delay_line.py
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ["levwake_bitcell", "levwake_replica", "levwake_delay_line", "levwake_arbiter", "levwake_wl_driver"]
CODES = range(16)
COLUMNS = 16


def body(vdd):
    lines = [f".include {ROOT}/netlist/{name}.sp" for name in NETLISTS]
    lines += ["vdd vdd 0 {vdd}",
              "vpcb pcb 0 pwl(0 0 0.5n 0 0.6n {vdd})",
              "vrst rst 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)",
              "vin twl_in 0 pwl(0 0 1n 0 1.1n {vdd})"]

    # timing wordline from a row's own driver and wire
    lines += ["xtwl twl_in 0 vdd twl wwl vdd 0 levwake_wl_driver", "ctwl twl 0 12f"]

    # replica with six column wires
    lines += ["xreplica twl pcb rblr trip vdd 0 levwake_replica", "crblr rblr 0 48f"]

    # delay line with the se wire and one nand2 input for each column
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(4)]
    lines += ["xdelay twl code0 code1 code2 code3 se vdd 0 levwake_delay_line", "cse se 0 12f"]
    for column in range(COLUMNS):
        lines += [kit.device(f"np{column}", "pfet", f"nand{column}", "se", "vdd", "vdd", 0.55, 0.18),
                  kit.device(f"nn{column}", "nfet", f"nand{column}", "se", f"nm{column}", "0", 0.84, 0.15),
                  kit.device(f"nr{column}", "nfet", f"nm{column}", "vdd", "0", "0", 0.84, 0.15)]

    lines += ["xarbiter se trip twl rst early vdd 0 levwake_arbiter"]

    # one transient for each code
    lines += [".control"]
    for code in CODES:
        for bit in range(4):
            lines.append(f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0}")
        lines += ["tran 5p 4n",
                  f"meas tran twl_at when v(twl)={vdd / 2} rise=1",
                  f"meas tran se_at when v(se)={vdd / 2} rise=1",
                  f"meas tran trip_at when v(trip)={vdd / 2} rise=1",
                  "meas tran early_end find v(early) at=3.99n",
                  f"let se{code} = se_at - twl_at",
                  f"let trip{code} = trip_at - twl_at",
                  f"let early{code} = early_end",
                  f"print se{code} trip{code} early{code}"]
    lines += [".endc"]
    return "\n".join(lines)


def sweep(corner):
    vdd = kit.CORNERS[corner][1]
    values = kit.run(body(vdd), corner, f"/tmp/levwake_tables/delay_line/{corner}")
    missing = [f"{name}{code}" for code in CODES for name in ("se", "trip", "early")
               if f"{name}{code}" not in values]
    if missing:
        raise RuntimeError(f"{corner}: no value for {', '.join(missing)}")
    se = [values[f"se{code}"] for code in CODES]
    trip = [values[f"trip{code}"] for code in CODES]
    early = [values[f"early{code}"] > vdd / 2 for code in CODES]

    # search rule, as the arbiter decides it with se taken after a copy of the column's gate:
    # largest code that is not early, less one guard step
    late = [code for code in CODES if not early[code]]
    if not late or max(late) == 0:
        raise RuntimeError(f"{corner}: no code leaves a guard step with se after trip")
    calibrated = max(late) - 1

    row = {"corner": corner, "trip_ps": round(trip[calibrated] * 1e12, 1)}
    for code in CODES:
        row[f"se{code}_ps"] = round(se[code] * 1e12, 1)
    row["monotonic"] = int(all(se[code] > se[code + 1] for code in CODES[:-1]))
    row["cal_code"] = calibrated
    row["cal_step_pct"] = round((se[calibrated] - se[calibrated + 1]) / se[calibrated] * 100, 2)
    row["early_by_code"] = "".join("1" if bit else "0" for bit in early)
    return row


def main():
    with ThreadPoolExecutor(len(kit.CORNERS)) as pool:
        rows = list(pool.map(sweep, kit.CORNERS))
    kit.write_table("delay_line", rows, "scripts/table_delay_line.py from the kit's models and netlist/")


if __name__ == "__main__":
    main()
