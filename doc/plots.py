#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py -- datasheet curves from a signoff run and the model
# ----------------------------------------------------------------------------
# Generated figures: doc/rows_by_corner.png, doc/recovery.png,
# doc/transfer.png and doc/snr.png, each made by this script from the run
# named on its command line.

import argparse
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import corners  # noqa: E402

CORNERS = corners.CORNERS
SIZE = (6.4, 4.0)
DPI = 90


class PlotError(Exception):
    pass


# ============================================================================
# Worst figure of each row against corner
# ============================================================================

def numeric(table):
    """Figures of corners.read_values as numbers, leaving out any that is not one."""
    figures = {}
    for name, entry in table.items():
        for corner, values in entry["corners"].items():
            for value in values:
                try:
                    number = float(value)
                except ValueError:
                    continue
                figure = figures.setdefault(name, {"unit": entry["unit"], "netlist": entry["netlist"], "corners": {}})
                figure["corners"].setdefault(corner, []).append(number)
    return figures


def plot_rows(figures, limits, run, out):
    names = [name for name in figures
             if name in limits and not limits[name]["stretch"] and len(figures[name]["corners"]) > 1]
    if not names:
        raise PlotError("no row with figures at several corners")
    columns = 4
    lines = math.ceil(len(names) / columns)
    figure, axes = plt.subplots(lines, columns, figsize=(10, 2.1 * lines), squeeze=False)
    for axis, name in zip(axes.flat, names):
        corners = [corner for corner in CORNERS if corner in figures[name]["corners"]]
        ends = max(len(figures[name]["corners"][corner]) for corner in corners)
        for end in range(ends):
            values = [figures[name]["corners"][corner][min(end, len(figures[name]["corners"][corner]) - 1)]
                      for corner in corners]
            axis.plot(range(len(corners)), values, "o-", color="tab:blue")
        for bound in limits[name]["bounds"]:
            axis.axhline(bound, color="tab:red", linewidth=1)
        axis.set_xticks(range(len(corners)))
        axis.set_xticklabels([corner.replace("_", "\n") for corner in corners], fontsize=6)
        axis.set_title(f"{name} ({figures[name]['unit']}, {figures[name]['netlist']})", fontsize=7)
        axis.tick_params(axis="y", labelsize=6)
    for axis in list(axes.flat)[len(names):]:
        axis.axis("off")
    figure.suptitle(f"Figure of each row against corner, limit in red ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


# ============================================================================
# Recovery transient
# ============================================================================

def plot_recovery(record, parameters, run, out):
    table = bench.read_table(record)
    values = {}
    for line in pathlib.Path(parameters).read_text().splitlines():
        name, channel, value = line.split()
        values[(name, int(channel))] = float(value)
    gain, offset = values[("gain", 0)], values[("offset", 0)]
    behind = values[("tau_ns", 0)] + values[("delay_ns", 0)]
    time = table["time"] * 1e9
    window = (time > 5900) & (time < 6700)
    ideal = bench.VCM + gain * (np.interp(time[window] - behind, time, table["v(vin)"])
                                - np.interp(time[window] - behind, time, table["v(vcm_return)"])) + offset
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time[window], table["v(xcore.out0)"][window], label="gain-8 output (transistors)")
    axis.plot(time[window], ideal, "--", label="linear stage without rails (model parameters)")
    axis.set_ylim(0.0, 3.4)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("output (V)")
    axis.set_title(f"Gain-8 stage leaving its upper rail at 0.5 V/us input, typ, extracted array ({run})",
                   fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


# ============================================================================
# Model curves
# ============================================================================
# The transfer curve takes a slow ramp over 1.2 times full scale, and the
# SNR curve coherent 93 kHz records of 2048 samples with noise on.

def plot_transfer(work, parameters, run, out):
    samples = 241
    table = work / "ramp.txt"
    start, stop = 1000.0 - 1.0, 1000.0 + 2000.0 * (samples - 1) + 1.0
    table.write_text(f"0 {1.5 - 1.2:.6f} 1.5\n{start:.1f} {1.5 - 1.2:.6f} 1.5\n"
                     f"{stop:.1f} {1.5 + 1.2:.6f} 1.5\n{stop + 4000.0:.1f} {1.5 + 1.2:.6f} 1.5\n")
    holds, exponents = bench.model_run(work, "transfer", samples, parameters, [f"+table={table}"])
    inputs = np.linspace(-1.2, 1.2, samples)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(inputs, holds, ".", markersize=3, color="tab:blue")
    axis.set_xlabel("input - vcm (V), full scale 1 V")
    axis.set_ylabel("held output (V)", color="tab:blue")
    second = axis.twinx()
    second.step(inputs, exponents, where="mid", color="tab:orange")
    second.set_ylabel("exponent", color="tab:orange")
    second.set_yticks([0, 1, 2, 3])
    axis.set_title(f"Held output and exponent against input, model at typ ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


def plot_snr(work, parameters, run, out):
    levels = list(range(-78, 1, 6))
    frequency = bench.SNR_CYCLES / bench.SNR_SAMPLES / (bench.PERIOD_NS * 1e-9)
    snr = []
    for level in levels:
        amplitude = bench.FULL_SCALE * 10.0 ** (level / 20.0)
        holds, exponents = bench.model_run(work, f"snr_{-level}", bench.SNR_SAMPLES, parameters,
                                           [f"+amplitude={amplitude:.9e}", f"+frequency={frequency:.9e}",
                                            "+noise=1"])
        snr.append(bench.snr_db(bench.reconstruct(holds, exponents), bench.SNR_CYCLES))
        print(f"{level} dBFS: {snr[-1]:.2f} dB")
    ideal = [6.02 * bench.MANTISSA_BITS + 1.76 + level for level in levels]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(levels, snr, "o-", label="kinrange with a 10-bit mantissa (model)")
    axis.plot(levels, ideal, "--", label="ideal 10-bit converter")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNR (dB)")
    axis.set_title(f"SNR against input level, 93 kHz, model at typ ({run})", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("signoff", type=pathlib.Path, help="build/signoff/kinrange of a run")
    parser.add_argument("--run", required=True, help="name of the run, printed on every figure")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "plots")
    args = parser.parse_args()
    spec = args.signoff / "spec"
    args.work.mkdir(parents=True, exist_ok=True)

    try:
        plot_rows(numeric(corners.read_values(spec / "values.csv")),
                  corners.limits(ROOT / "signoff" / "kinrange.toml"), args.run, args.out / "rows_by_corner.png")
        parameters = spec / "model" / "typ" / "model_parameters.txt"
        if not parameters.exists():
            raise PlotError(f"{parameters}: missing")
        plot_recovery(spec / "model" / "typ" / "record.txt", parameters, args.run, args.out / "recovery.png")
        plot_transfer(args.work.resolve(), parameters, args.run, args.out / "transfer.png")
        plot_snr(args.work.resolve(), parameters, args.run, args.out / "snr.png")
    except (PlotError, bench.ModelError, corners.TableError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
