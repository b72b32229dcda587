# ----------------------------------------------------------------------------
# results.py -- results table of the README from a signoff run
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys
import tomllib


class TableError(Exception):
    pass


# ============================================================================
# Row names
# ============================================================================
# signoff names each row of spec/table.md by its about text, so the names
# come back from the configuration and the file it includes. Included paths
# are relative to the project's root, one above signoff/.

def row_names(config):
    names = {}
    root = pathlib.Path(config).resolve().parents[1]
    pending = [pathlib.Path(config)]
    while pending:
        path = pending.pop()
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        if "include" in data:
            pending.append(root / data["include"])
        for row in data.get("spec", []):
            names[row["about"]] = row["name"]
    return names


# ============================================================================
# Table
# ============================================================================

def rows(text, names):
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise TableError("the table has no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header[:2] != ["Row", "Limit"] or "Status" not in header:
        raise TableError(f"unexpected header {header}")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"row with {len(cells)} cells: {line}")
        record = dict(zip(header, cells))
        if record["Row"] not in names:
            raise TableError(f"no row is about '{record['Row']}'")
        record["Name"] = names[record["Row"]]
        yield record


# ============================================================================
# Margin
# ============================================================================
# The distance from the nearer bound, in the row's unit, negative where the
# row is missed. A two-sided row takes its least and greatest figures.

def bounds(limit):
    low = high = None
    for part in limit.split(","):
        words = part.split()
        if len(words) != 3 or words[0] != "at" or words[1] not in ("least", "most"):
            raise TableError(f"unreadable limit '{limit}'")
        try:
            value = float(words[2])
        except ValueError:
            raise TableError(f"unreadable limit '{limit}'") from None
        if words[1] == "least":
            low = value
        else:
            high = value
    return low, high


def margin(record):
    if not record["Worst"]:
        return None
    low, high = bounds(record["Limit"])
    try:
        least = float(record.get("Least") or record["Worst"])
        greatest = float(record.get("Greatest") or record["Worst"])
    except ValueError:
        raise TableError(f"unreadable figure in row '{record['Row']}'") from None
    distances = []
    if low is not None:
        distances.append(least - low)
    if high is not None:
        distances.append(high - greatest)
    return min(distances)


def markdown(records, run):
    out = [f"Made by doc/results.py from the report of {run}.", "",
           "| Row | Figure | Limit | Margin | Unit | Where | Status |",
           "|---|---|---|---|---|---|---|"]
    for record in records:
        room = margin(record)
        room = "" if room is None else f"{room:.4g}"
        out.append(f"| {record['Name']} | {record['Worst']} | {record['Limit']} | {room} | {record['Unit']} "
                   f"| {record['Where']} | {record['Status']} |")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="README results table from a signoff run")
    parser.add_argument("table", help="spec/table.md of the run")
    parser.add_argument("--config", default="signoff/kinrange.toml")
    parser.add_argument("--run", required=True, help="words that name the run")
    args = parser.parse_args(argv)

    try:
        text = pathlib.Path(args.table).read_text()
        print(markdown(list(rows(text, row_names(args.config))), args.run))
    except (OSError, TableError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
