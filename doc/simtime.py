# ----------------------------------------------------------------------------
# simtime.py -- simulation-time tables of the README from a signoff run
# ----------------------------------------------------------------------------

import argparse
import pathlib
import re
import sys


class TimeError(Exception):
    pass


PERIOD_US = 2.0


# ============================================================================
# One run
# ============================================================================
# ngspice's rusage prints the process time as "Total elapsed time", and the
# counts of the transient. A run that stopped prints no counts, so it is
# reported as stopped, never as zero.

FIELDS = {
    "seconds":    r"^Total elapsed time \(seconds\) = *([0-9.eE+-]+)",
    "iterations": r"^Transient iterations = *([0-9]+)",
    "accepted":   r"^Accepted timepoints = *([0-9]+)",
}


def parse_run(text):
    run = {}
    for key, pattern in FIELDS.items():
        match = re.search(pattern, text, re.M)
        if match:
            run[key] = float(match.group(1))
    if "seconds" not in run:
        raise TimeError("no rusage in the log")
    run["stopped"] = "Timestep too small" in text or "simulation(s) aborted" in text
    return run


def stop_time_us(deck):
    match = re.search(r"^\.?tran\s+\S+\s+([0-9.]+)u\b", deck, re.M | re.I)
    if not match:
        raise TimeError("no tran line with a stop time in microseconds")
    return float(match.group(1))


# ============================================================================
# Whole run
# ============================================================================

def collect(spec, benches):
    table = {}
    for bench_dir in sorted(pathlib.Path(spec).iterdir()):
        if not bench_dir.is_dir():
            continue
        runs = []
        for run_dir in sorted(bench_dir.iterdir()):
            log = run_dir / "run.log"
            if not log.is_file() and (run_dir / "command.log").is_file():
                runs.append({"corner": run_dir.name, "untimed": True, "command": True})
                continue
            if not log.is_file():
                raise TimeError(f"{run_dir}: no run.log")
            text = log.read_text(errors="replace")
            if "Total elapsed time" not in text:
                runs.append({"corner": run_dir.name, "untimed": True})
                continue
            run = parse_run(text)
            run["corner"] = run_dir.name
            if bench_dir.name in benches:
                run["periods"] = stop_time_us((run_dir / "run.sp").read_text()) / PERIOD_US
            runs.append(run)
        table[bench_dir.name] = runs
    missing = [bench for bench in benches
               if not any("seconds" in run for run in table.get(bench, []))]
    if missing:
        raise TimeError(f"no timed run of {', '.join(missing)}")
    return table


def period_rows(table, benches):
    lines = ["| Bench | Corner | Periods | CPU-s | CPU-s per period | Iterations per accepted point |",
             "|---|---|---|---|---|---|"]
    for bench in benches:
        for run in table[bench]:
            if run.get("untimed"):
                raise TimeError(f"{bench} at {run['corner']} printed no rusage")
            if run["stopped"] or "accepted" not in run:
                lines.append(f"| {bench} | {run['corner']} | {run['periods']:.0f} | stopped | | |")
                continue
            per_period = run["seconds"] / run["periods"]
            per_point = run["iterations"] / run["accepted"]
            lines.append(f"| {bench} | {run['corner']} | {run['periods']:.0f} | {run['seconds']:.0f} "
                         f"| {per_period:.1f} | {per_point:.2f} |")
    return lines


def bench_rows(table):
    lines = ["| Bench | Runs | CPU-s | Longest run, s |", "|---|---|---|---|"]
    total = 0.0
    untimed = []
    for bench, runs in table.items():
        timed = [run for run in runs if "seconds" in run]
        if len(timed) < len(runs):
            untimed.append(bench)
        if not timed:
            lines.append(f"| {bench} | {len(runs)} | not timed | |")
            continue
        seconds = sum(run["seconds"] for run in timed)
        total += seconds
        lines.append(f"| {bench} | {len(runs)} | {seconds:.0f} | {max(run['seconds'] for run in timed):.0f} |")
    lines.append(f"| all timed | {sum(len(runs) for runs in table.values())} | {total:.0f} | |")
    return lines, total, untimed


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="spec folder of a signoff run")
    parser.add_argument("--periods", nargs="+", default=["frontend", "sine93k"],
                        help="benches to give per period")
    args = parser.parse_args(argv)
    try:
        table = collect(args.spec, args.periods)
    except (TimeError, OSError) as error:
        print(f"simtime: {error}", file=sys.stderr)
        return 1
    try:
        periods = period_rows(table, args.periods)
    except TimeError as error:
        print(f"simtime: {error}", file=sys.stderr)
        return 1
    print("\n".join(periods))
    print()
    lines, total, untimed = bench_rows(table)
    print("\n".join(lines))
    print()
    print(f"CPU-minutes of the timed runs: {total / 60:.0f}")
    if untimed:
        print(f"Runs without rusage, not counted: {', '.join(untimed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
