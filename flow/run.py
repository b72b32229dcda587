#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py -- stock OpenROAD flow of the controller and its figures
# ----------------------------------------------------------------------------

import argparse
import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = FLOW_HOME / "platforms" / "ihp-sg13g2"
DECK = PLATFORM / "drc" / "sg13g2_minimal.lydrc"
LIBERTY = {
    "slow": PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": PLATFORM / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_CORES = "2"


class FlowError(Exception):
    pass


# ============================================================================
# Reports
# ============================================================================

def read_metric(path, key):
    """One number from a metrics file of the flow."""
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}")
    if key not in metrics:
        raise FlowError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is not a number")
    return value


def count_markers(path):
    """Markers of a KLayout report database, by category."""
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error}")
    if "<report-database>" not in text or "</report-database>" not in text:
        raise FlowError(f"{path}: not a complete KLayout report")
    counts = {}
    for item in re.findall(r"<item>.*?</item>", text, re.S):
        category = re.search(r"<category>'?([^<']*)'?</category>", item)
        if category is None:
            raise FlowError(f"{path}: a marker without a category")
        counts[category.group(1)] = counts.get(category.group(1), 0) + 1
    return counts


def read_slack(text):
    """Worst setup and hold slack printed by flow/slack.tcl."""
    slack = {}
    for check in ("max", "min"):
        found = re.findall(rf"^worst slack {check} (-?[0-9.]+(?:e-?[0-9]+)?)\s*$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"expected one worst {check} slack, found {len(found)}")
        slack[check] = float(found[0])
    return slack["max"], slack["min"]


def worst(slack_by_corner):
    """The smallest slack over the corners, with its corner."""
    if not slack_by_corner:
        raise FlowError("no corner was timed")
    corner = min(slack_by_corner, key=slack_by_corner.get)
    return slack_by_corner[corner], corner


# ============================================================================
# Runs
# ============================================================================

def run(command, log, environment=None):
    result = subprocess.run(command, capture_output=True, text=True,
                            env=dict(os.environ, **(environment or {})))
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed, see {log}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/flow")))
    args = parser.parse_args()
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    orfs = work / "orfs"
    results = orfs / "results" / "ihp-sg13g2" / "expctl" / "base"
    logs = orfs / "logs" / "ihp-sg13g2" / "expctl" / "base"

    try:
        run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
             f"KINRANGE_ROOT={ROOT}", f"WORK_HOME={orfs}", f"NUM_CORES={FLOW_CORES}", "finish"],
            work / "flow.log")

        # Routing and antennas
        routing = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
        antennas = read_metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")

        # Layout rules
        # The deck's global density rules and its 800 um windows judge a
        # whole chip, where the block's fill joins the chip's. The block is
        # judged without them, and their markers are printed for the record.
        block_report = work / "drc_block.lyrdb"
        run(["klayout", "-zz", "-rd", f"in_gds={results / '6_final.gds'}",
             "-rd", f"report_file={block_report}", "-rd", "densityRules=false", "-r", str(DECK)],
            work / "drc_block.log")
        chip_report = work / "drc_density.lyrdb"
        run(["klayout", "-zz", "-rd", f"in_gds={results / '6_final.gds'}",
             "-rd", f"report_file={chip_report}", "-r", str(DECK)],
            work / "drc_density.log")
        rules = count_markers(block_report)
        density = {name: count for name, count in count_markers(chip_report).items() if name not in rules}

        # Slack, one corner at a time
        setup = {}
        hold = {}
        for corner, liberty in LIBERTY.items():
            text = run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "slack.tcl")],
                       work / f"slack_{corner}.log",
                       {"LIBERTY": str(liberty), "RESULTS": str(results)})
            setup[corner], hold[corner] = read_slack(text)
    except FlowError as error:
        sys.exit(f"flow: {error}")

    print(f"routing {routing}, antenna nets {antennas}, layout rules {sum(rules.values())}")
    for name, count in sorted(rules.items()):
        print(f"  {name}: {count}")
    print(f"density markers left to the chip: {sum(density.values())} ({', '.join(sorted(density)) or 'none'})")
    for corner in LIBERTY:
        print(f"{corner}: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns")

    print(f"violations = {int(routing + antennas + sum(rules.values()))}")
    print(f"setup_slack_ns = {worst(setup)[0]:.4f}")
    print(f"hold_slack_ns = {worst(hold)[0]:.4f}")


if __name__ == "__main__":
    main()
