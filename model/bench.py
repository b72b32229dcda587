#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py -- model parameters from block runs, agreement and SNR
# ----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"

PERIOD_NS = 2000.0
SAMPLE_NS = 1000.0
READ_NS = 990.0
VCM = 1.5
FULL_SCALE = 1.0
MANTISSA_BITS = 10
CONVERTER_LOW = 0.5
CONVERTER_HIGH = 2.5
SNR_LEVELS_DB = (0.0, -6.0, -12.0, -18.0)
SNR_SAMPLES = 2048
SNR_CYCLES = 381
AGREEMENT_SAMPLES = range(4, 14)


class ModelError(Exception):
    pass


# ============================================================================
# Waveforms
# ============================================================================

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise ModelError(f"{path}: {data.shape[1] if data.size else 0} columns under {len(names)} names")
    return {name: data[:, column] for column, name in enumerate(names)}


def value_at(table, name, time):
    if name not in table:
        raise ModelError(f"no column {name}")
    if not table["time"][0] <= time <= table["time"][-1]:
        raise ModelError(f"{time * 1e9:.1f} ns lies outside the record")
    return float(np.interp(time, table["time"], table[name]))


def falling_edge(table, name, level, after):
    """First time after 'after' where the column falls through 'level'."""
    time = table["time"]
    values = table[name]
    start = np.searchsorted(time, after)
    for index in range(max(start, 1), len(time)):
        if values[index - 1] >= level > values[index]:
            fraction = (values[index - 1] - level) / (values[index - 1] - values[index])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise ModelError(f"{name} never falls through {level} V after {after * 1e9:.1f} ns")


def crossing(table, name, level, after, before):
    """First time in (after, before) where the column crosses 'level' either way."""
    time = table["time"]
    values = table[name]
    for index in range(max(np.searchsorted(time, after), 1), len(time)):
        if time[index] > before:
            break
        if (values[index - 1] - level) * (values[index] - level) <= 0 and values[index - 1] != values[index]:
            fraction = (values[index - 1] - level) / (values[index - 1] - values[index])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise ModelError(f"{name} does not cross {level} V between {after * 1e9:.0f} and {before * 1e9:.0f} ns")


# ============================================================================
# Record of the core
# ============================================================================
# Each Cs voltage is read 0.3 ns before phi1 falls, once the bottom plate
# has opened, as the frontend judge reads it. hold is read 10 ns before the
# next rising clk edge. vcm_return is taken as the bottom plates open,
# where the model samples it: their charge kicks it by about 1 mV there.

def read_samples(table, count, vdd):
    samples = []
    for n in range(count):
        edge = (SAMPLE_NS + n * PERIOD_NS) * 1e-9
        top_open = falling_edge(table, "v(phi1)", vdd / 2.0, edge)
        read = top_open - 0.3e-9
        aperture = falling_edge(table, "v(phi1e)", vdd / 2.0, edge) - edge
        samples.append({
            "input": value_at(table, "v(vin)", edge) - value_at(table, "v(vcm_return)", edge),
            "slope": (value_at(table, "v(vin)", edge + 1e-9) - value_at(table, "v(vin)", edge - 1e-9)) / 2e-9,
            "return": value_at(table, "v(vcm_return)", edge + aperture),
            "cs": [value_at(table, f"v(xcore.top{k})", read) - value_at(table, f"v(xcore.bottom{k})", read)
                   for k in range(4)],
            "hold": value_at(table, "v(hold)", edge + READ_NS * 1e-9),
            "aperture": aperture,
        })
    return samples


def fit_channels(samples, bandwidth_hz):
    """Gain, offset, lag and delay of each channel, and the S/H's gain and offset."""
    low, high, ramp = samples[0], samples[1], samples[2]
    span = high["input"] - low["input"]
    if abs(span) < 1e-3 or abs(ramp["slope"]) < 1e3:
        raise ModelError("the fitting samples do not span the input")
    aperture = ramp["aperture"]
    channels = []
    for k in range(4):
        gain = (high["cs"][k] - low["cs"][k]) / span
        offset = low["cs"][k] + low["return"] - VCM - gain * low["input"]
        lag = 1.0 / (2.0 * math.pi * bandwidth_hz[k])
        seen = (ramp["cs"][k] + ramp["return"] - VCM - offset) / gain
        behind = (ramp["input"] - seen) / ramp["slope"]
        delay = behind - lag + aperture
        if delay < 0.0:
            raise ModelError(f"channel {k}: lag {lag * 1e9:.2f} ns exceeds the delay {behind * 1e9:.2f} ns")
        channels.append({"gain": gain, "offset": offset, "tau_ns": lag * 1e9, "delay_ns": delay * 1e9})
    sha_gain = (high["hold"] - low["hold"]) / (high["cs"][0] - low["cs"][0])
    sha_offset = low["hold"] - VCM - sha_gain * low["cs"][0]
    return channels, sha_gain, sha_offset, aperture * 1e9


def dead_time(table, gain, offset, behind_ns, level):
    """Extra time the gain-8 output takes to reach 'level' on its way down from the upper rail."""
    start, stop = 6000e-9, 6650e-9
    time = table["time"]
    inside = (time > start) & (time < stop)
    ideal = VCM + gain * (table["v(vin)"][inside] - table["v(vcm_return)"][inside]) + offset
    ideal_time = crossing({"time": time[inside] + behind_ns * 1e-9, "ideal": ideal}, "ideal", level,
                          start, stop + behind_ns * 1e-9)
    measured_time = crossing(table, "v(xcore.out0)", level, start, stop)
    return max(0.0, (measured_time - ideal_time) * 1e9)


# ============================================================================
# Comparators
# ============================================================================
# The trip point lies half way between the last step that left the flag in
# its reset state and the first that set it.

def trip_point(levels, flags, rising_sets):
    for index in range(1, len(levels)):
        before, after = flags[index - 1], flags[index]
        if rising_sets and not before and after:
            return (levels[index - 1] + levels[index]) / 2.0
        if not rising_sets and before and not after:
            return (levels[index - 1] + levels[index]) / 2.0
    raise ModelError("the comparator never changed its decision on the staircase")


def read_trips(table, vdd, steps=21, cycle=300e-9):
    levels_high, flags_high, levels_low, flags_low = [], [], [], []
    for index in range(steps):
        time = cycle * index + cycle - 1e-9
        levels_high.append(value_at(table, "v(climb_high)", time))
        flags_high.append(value_at(table, "v(flag_high)", time) > vdd / 2.0)
        levels_low.append(value_at(table, "v(climb_low)", time))
        flags_low.append(value_at(table, "v(flag_low)", time) > vdd / 2.0)
    return trip_point(levels_high, flags_high, True) - 2.47, trip_point(levels_low, flags_low, False) - 0.53


# ============================================================================
# Signal-to-noise ratio
# ============================================================================
# The mantissa is the held value quantised to 10 bits over the converter's
# 0.5 V to 2.5 V, and the floating-point sample is the mantissa over the
# gain of its exponent.

def reconstruct(holds, exponents):
    step = (CONVERTER_HIGH - CONVERTER_LOW) / 2 ** MANTISSA_BITS
    codes = np.clip(np.floor((np.asarray(holds) - CONVERTER_LOW) / step), 0, 2 ** MANTISSA_BITS - 1)
    mantissa = CONVERTER_LOW + (codes + 0.5) * step - VCM
    return mantissa * 2.0 ** np.asarray(exponents) / 8.0


def snr_db(values, cycles):
    values = np.asarray(values, dtype=float)
    if len(values) < 16:
        raise ModelError("too few samples for a spectrum")
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    signal = spectrum[cycles]
    noise = spectrum[1:].sum() - signal
    if noise <= 0.0:
        return float("inf")
    return 10.0 * math.log10(signal / noise)


# ============================================================================
# Runs
# ============================================================================

def run(command, log, cwd=None):
    result = subprocess.run(command, capture_output=True, text=True, cwd=cwd)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{command[0]} failed, see {log}")
    return result.stdout


def spice(work, deck, header, netlist):
    text = (MODEL / deck).read_text()
    text = text.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist)).replace("@ROOT@", str(ROOT))
    path = work / deck
    path.write_text(text)
    output = run(["ngspice", "-b", path.name], work / (path.stem + ".log"), cwd=work)
    for line in output.splitlines():
        if "Timestep too small" in line or "simulation(s) aborted" in line:
            raise ModelError(f"{deck}: {line.strip()}")
    return output


def printed(output, name):
    values = [line.split("=")[1].split()[0] for line in output.splitlines()
              if line.split("=")[0].strip() == name and "=" in line]
    if len(values) != 1:
        raise ModelError(f"expected one value of {name}, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise ModelError(f"{name} = {values[0]} is not a number")


def write_parameters(path, channels, trips, noise, rails, dead_ns, thresholds, sha_gain, sha_offset):
    lines = []
    for k, channel in enumerate(channels):
        for name in ("gain", "offset", "tau_ns", "delay_ns"):
            lines.append(f"{name} {k} {channel[name]:.9e}")
        lines.append(f"noise_v {k} {noise[k]:.9e}")
        lines.append(f"trip_high {k} {trips[0]:.9e}")
        lines.append(f"trip_low {k} {trips[1]:.9e}")
    lines += [f"low_rail -1 {rails[0]:.9e}", f"high_rail -1 {rails[1]:.9e}", f"dead_ns -1 {dead_ns:.9e}",
              f"high -1 {thresholds[0]:.9e}", f"low -1 {thresholds[1]:.9e}",
              f"sha_gain -1 {sha_gain:.9e}", f"sha_offset -1 {sha_offset:.9e}"]
    path.write_text("\n".join(lines) + "\n")


def model_run(work, name, samples, parameters, extra):
    image = work / "model.vvp"
    if not image.exists():
        run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "expctl.sv"),
             str(MODEL / "kinrange_model.sv"), str(MODEL / "model_tb.sv")], work / "model_compile.log")
    out = work / f"{name}.txt"
    run(["vvp", "-n", str(image), f"+parameters={parameters}", f"+out={out}", f"+samples={samples}"] + extra,
        work / f"{name}.log")
    data = np.loadtxt(out, ndmin=2)
    if data.shape != (samples, 4):
        raise ModelError(f"{out}: expected {samples} samples")
    return data[:, 1], data[:, 2].astype(int)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/model")))
    parser.add_argument("--levels", type=float, nargs="+", default=list(SNR_LEVELS_DB))
    args = parser.parse_args()
    work = args.work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"model: the corner is not set ({error})")

    try:
        # Block runs
        track = spice(work, "track.sp", header, netlist)
        bandwidth = [printed(track, f"bandwidth{k}_hz") for k in range(4)]
        hold_noise = printed(track, "hold_v")
        noise = [math.hypot(printed(track, f"track{k}_v"), hold_noise) for k in range(4)]

        spice(work, "trip.sp", header, netlist)
        trips = read_trips(read_table(work / "trip.txt"), vdd)

        spice(work, "record.sp", header, netlist)
        record = read_table(work / "record.txt")
        samples = read_samples(record, max(AGREEMENT_SAMPLES) + 1, vdd)

        # Parameters
        channels, sha_gain, sha_offset, aperture_ns = fit_channels(samples, bandwidth)
        railed = (record["time"] > 5500e-9) & (record["time"] < 6000e-9)
        bottom = (record["time"] > 6800e-9) & (record["time"] < 6950e-9)
        rails = (float(record["v(xcore.out0)"][bottom].mean()), float(record["v(xcore.out0)"][railed].mean()))
        behind = channels[0]["tau_ns"] + channels[0]["delay_ns"] - aperture_ns
        dead_ns = dead_time(record, channels[0]["gain"], channels[0]["offset"], behind, VCM + 0.5)
        thresholds = (value_at(record, "v(xcore.high)", 1000e-9), value_at(record, "v(xcore.low)", 1000e-9))
        parameters = work / "model_parameters.txt"
        write_parameters(parameters, channels, trips, noise, rails, dead_ns, thresholds, sha_gain, sha_offset)

        # Agreement on the in-range record, the model without noise
        table = work / "record_input.txt"
        with open(table, "w") as handle:
            for time, vin, vret in zip(record["time"], record["v(vin)"], record["v(vcm_return)"]):
                handle.write(f"{(time * 1e9) - aperture_ns:.6f} {vin:.9e} {vret:.9e}\n")
        model_hold, _ = model_run(work, "agreement", max(AGREEMENT_SAMPLES) + 1, parameters, [f"+table={table}"])
        differences = [1e3 * (model_hold[n] - samples[n]["hold"]) for n in AGREEMENT_SAMPLES]

        # SNR with noise, coherent records
        frequency = SNR_CYCLES / SNR_SAMPLES / (PERIOD_NS * 1e-9)
        snr = {}
        for level in args.levels:
            amplitude = FULL_SCALE * 10.0 ** (level / 20.0)
            holds, exponents = model_run(work, f"snr_{-level:g}dB", SNR_SAMPLES, parameters,
                                         [f"+amplitude={amplitude:.9e}", f"+frequency={frequency:.9e}", "+noise=1"])
            snr[level] = snr_db(reconstruct(holds, exponents), SNR_CYCLES)
    except ModelError as error:
        sys.exit(f"model: {error}")

    for k, channel in enumerate(channels):
        print(f"channel {k}: gain {channel['gain']:.5f}, offset {1e3 * channel['offset']:.3f} mV, "
              f"lag {channel['tau_ns']:.2f} ns, delay {channel['delay_ns']:.2f} ns, noise {1e6 * noise[k]:.1f} uV")
    print(f"S/H gain {sha_gain:.5f}, offset {1e3 * sha_offset:.3f} mV, aperture {aperture_ns:.2f} ns")
    print(f"rails {rails[0]:.3f} V and {rails[1]:.3f} V, dead time {dead_ns:.2f} ns, "
          f"trip errors {1e3 * trips[0]:.2f} mV and {1e3 * trips[1]:.2f} mV")
    for n, difference in zip(AGREEMENT_SAMPLES, differences):
        print(f"sample {n}: transistors {samples[n]['hold']:.5f} V, model {model_hold[n]:.5f} V, {difference:+.3f} mV")
    for level, value in snr.items():
        print(f"snr at {level:g} dBFS: {value:.2f} dB")

    print(f"gain8_diff_mv = {max(abs(value) for value in differences):.4f}")
    print(f"snr_min_db = {min(snr.values()):.3f}")


if __name__ == "__main__":
    main()
