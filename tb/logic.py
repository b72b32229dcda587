#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py -- controller testbenches on the RTL and the gates
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS = KIT / "verilog" / "sg13g2_stdcell.v"
PRIMITIVES = KIT / "verilog" / "sg13g2_udp.v"

RTL = ROOT / "rtl" / "expctl.sv"
BENCH = ROOT / "tb" / "expctl_tb.sv"
RESET = ROOT / "tb" / "expctl_reset_tb.sv"


class LogicError(Exception):
    pass


# ============================================================================
# Output of a testbench
# ============================================================================

def read_count(text, name):
    """The one count that a testbench printed as 'name = N'."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise LogicError(f"expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"[0-9]+", found[0]):
        raise LogicError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


# ============================================================================
# Runs
# ============================================================================

def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} failed, see {log}")
    return result.stdout


def synthesise(work):
    netlist = work / "expctl_gates.v"
    script = (f"read_slang {RTL}; synth -top expctl -flatten; "
              f"dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY}; opt_clean; "
              f"write_verilog -noattr {netlist}")
    run(["yosys", "-q", "-p", script], work / "yosys.log")
    cells = work / "cells.v"
    run([sys.executable, str(ROOT / "tb" / "functional_cells.py"), str(CELLS), "--out", str(cells)],
        work / "cells.log")
    return [netlist, cells, PRIMITIVES]


def simulate(work, name, design, bench):
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in design] + [str(bench)],
        work / f"{name}_compile.log")
    return run(["vvp", "-n", str(image)], work / f"{name}.log")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/logic")))
    args = parser.parse_args()
    args.work.mkdir(parents=True, exist_ok=True)

    try:
        designs = {"rtl": [RTL], "gates": synthesise(args.work)}
        failures = 0
        unknowns = 0
        for view, design in designs.items():
            view_failures = read_count(simulate(args.work, f"bench_{view}", design, BENCH), "failures")
            view_unknowns = read_count(simulate(args.work, f"reset_{view}", design, RESET), "reset_unknowns")
            print(f"{view}: {view_failures} failed checks, {view_unknowns} unknown outputs after reset")
            failures += view_failures
            unknowns += view_unknowns
    except LogicError as error:
        sys.exit(f"logic: {error}")

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
