#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# corners.py -- datasheet table of every row at every corner
# ----------------------------------------------------------------------------

import argparse
import csv
import pathlib
import sys
import tomllib

CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


class TableError(Exception):
    pass


def limits(config):
    """Limit text, unit and stretch flag of every row of a configuration and its includes."""
    root = pathlib.Path(config).resolve().parents[1]
    pending = [pathlib.Path(config)]
    found = {}
    while pending:
        with open(pending.pop(), "rb") as handle:
            data = tomllib.load(handle)
        if "include" in data:
            pending.append(root / data["include"])
        for row in data.get("spec", []):
            bounds = []
            if "min" in row:
                bounds.append(f"at least {row['min']:g}")
            if "max" in row:
                bounds.append(f"at most {row['max']:g}")
            found[row["name"]] = {"limit": ", ".join(bounds), "unit": row.get("unit", ""),
                                  "bounds": [row[key] for key in ("min", "max") if key in row],
                                  "stretch": row.get("stretch", False)}
    return found


def read_values(path):
    """Figures of spec/values.csv by row and corner, in the order of the file.

    A mismatch row gives both ends of its 3-sigma band at each corner."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{path}: {error}")
    if not records or not {"row", "where", "value", "netlist"} <= set(records[0]):
        raise TableError(f"{path}: not a values table of signoff")
    table = {}
    for record in records:
        corner = record["where"].split(",")[0].split()[0]
        if corner not in CORNERS:
            raise TableError(f"{path}: unknown corner in '{record['where']}'")
        entry = table.setdefault(record["row"], {"netlist": record["netlist"], "unit": record.get("unit", ""),
                                                 "corners": {}})
        entry["corners"].setdefault(corner, []).append(record["value"])
    return table


def rst(table, rows, run):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit"] + [f"     - {corner}" for corner in CORNERS] + ["     - Netlist"]
    for name, entry in table.items():
        if name not in rows:
            raise TableError(f"row {name} is in no configuration")
        row = rows[name]
        limit = f"{row['limit']} {row['unit']}".strip() + (" (stretch)" if row["stretch"] else "")
        lines += [f"   * - {name}", f"     - {limit}"]
        for corner in CORNERS:
            shown = []
            for value in entry["corners"].get(corner, []):
                try:
                    shown.append(f"{float(value):.4g}")
                except ValueError:
                    shown.append(value)
            lines.append(f"     - {' to '.join(shown)}".rstrip())
        lines.append(f"     - {entry['netlist']}")
    return "\n".join(lines) + f"\n\nFigures of {run}.\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", type=pathlib.Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--config", type=pathlib.Path, default=pathlib.Path("signoff/kinrange.toml"))
    parser.add_argument("--run", required=True)
    args = parser.parse_args()
    try:
        print(rst(read_values(args.values), limits(args.config), args.run))
    except TableError as error:
        sys.exit(f"corners: {error}")


if __name__ == "__main__":
    main()
