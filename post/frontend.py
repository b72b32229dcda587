# ----------------------------------------------------------------------------
# frontend.py -- bad samples of the exponent staircase
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import records
from records import RecordError

COLUMNS          = ["v(vin_source)", "v(hold)", "v(exp0)", "v(exp1)", "v(ovr)", "v(xdut.phi1e)", "v(xdut.phi1)",
                    *[f"v(xdut.top{k})" for k in range(4)], *[f"v(xdut.bottom{k})" for k in range(4)]]
TOLERANCE        = 0.010
STATIC           = 0.01e6
LINEAR           = 1.1
OPENING_LEAD     = 0.3e-9
OPENING_WITHIN   = 20e-9
FIT_FROM         = 120e-9
FIT_TO           = 10e-9
SETTLED          = 150e-9
PLATEAU          = 20e-9


# ============================================================================
# Sample on the sampling capacitor
# ============================================================================
# The sample is the Cs voltage, top minus bottom. The flip puts the bottom
# plate on the S/H's summing node at vcm, so hold is vcm + sample. It is
# read just before the top plate opens, after the bottom plate has opened.
# Read later, the top plate's own switch charge moves top minus bottom
# through the plates' parasitics, by 9 mV with a six-finger track switch,
# while the bottom plate's charge, which the flip carries, stays.

def sample_voltage(record, k):
    return record[f"v(xdut.top{k})"] - record[f"v(xdut.bottom{k})"]


def top_plate_opening(record, edge, vdd):
    """Time at which phi1 falls through vdd/2 after the sampling edge, None if it does not."""
    return records.crossing(record["time"], record["v(xdut.phi1)"], vdd / 2, edge, edge + OPENING_WITHIN, rising=False)


# ============================================================================
# Delay to the sample on a ramp
# ============================================================================
# The sample lags the input by the gain stage's delay and the switch RC.
# A level crossing cannot tell that delay from a static error, so the line
# fitted to the last 110 ns before the edge is taken back to the level held
# before the ramp began, once for vin and once for the selected channel's
# sample. The delay is the time between the two, and the channel's offset
# and gain error move neither.

def ramp_start(time, vin, edge):
    """Last time before the edge at which vin was static, None if it never was within a period."""
    when = edge - FIT_TO
    while when > edge - records.PERIOD / 2:
        if abs(records.slope_at(time, vin, when)) <= STATIC:
            return when
        when -= 2e-9
    return None


def asymptote(time, values, start, stop, level):
    """Time at which the line fitted to values over [start, stop] reaches level."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        return None
    slope, intercept = np.polyfit(time[inside], values[inside], 1)
    if slope == 0:
        return None
    return (level - intercept) / slope, slope


def sample_delay(record, edge, k):
    """Delay from vin to channel k's sample on the ramp into the edge, None if it cannot be measured."""
    time, vin = record["time"], record["v(vin_source)"]
    start = ramp_start(time, vin, edge)
    if start is None or start > edge - FIT_FROM - SETTLED:
        return None

    gain = records.GAINS[k] * records.ATTENUATION
    span = np.arange(start - PLATEAU, edge, 5e-9)
    if max(abs(gain * (records.value_at(time, vin, t) - records.VCM)) for t in span) > LINEAR:
        return None

    sample = sample_voltage(record, k)
    before = start - PLATEAU
    fitted_input = asymptote(time, vin, edge - FIT_FROM, edge - FIT_TO, records.value_at(time, vin, before))
    fitted_sample = asymptote(time, sample, edge - FIT_FROM, edge - FIT_TO, records.value_at(time, sample, before))
    if fitted_input is None or fitted_sample is None or fitted_input[1] * fitted_sample[1] <= 0:
        return None
    return fitted_sample[0] - fitted_input[0]


# ============================================================================
# Judging
# ============================================================================
# Each sample is judged in two parts, each within the tolerance on its own:
# hold against the selected channel's sample (flip and S/H), and that
# sample against its ideal (gain stage and sampling). The whole error is
# held to the same tolerance, so the two parts cannot offset each other.

def judge(record, count, vdd, vddd):
    time = record["time"]
    edges = records.sampling_edges(record, "v(xdut.phi1e)", count, vdd)
    verdicts = []

    for n, edge in enumerate(edges):
        verdict = {"sample": n, "edge_ns": None, "x": None, "exp": None, "ovr": None, "held": None,
                   "sampled": None, "delay_ns": None, "ideal": None, "allowed": set(), "fault": ""}
        verdicts.append(verdict)
        if edge is None:
            verdict["fault"] = "no sampling edge"
            continue
        verdict["edge_ns"] = edge * 1e9

        read = edge + records.HOLD_TO
        bits = [records.logic_level(records.value_at(time, record[name], read), vddd) for name in ("v(exp0)", "v(exp1)", "v(ovr)")]
        if None in bits:
            verdict["fault"] = "exp or ovr between logic levels"
            continue
        exponent = bits[0] + 2 * bits[1]
        verdict["exp"], verdict["ovr"] = exponent, bits[2]

        delay = 0.0
        if abs(records.slope_at(time, record["v(vin_source)"], edge)) > STATIC:
            delay = sample_delay(record, edge, exponent)
            if delay is None:
                verdict["fault"] = "no channel delay on the ramp"
                continue
        verdict["delay_ns"] = delay * 1e9

        x = records.value_at(time, record["v(vin_source)"], edge - delay) - records.VCM
        verdict["x"] = x
        verdict["allowed"] = records.acceptable(x)
        verdict["held"] = records.value_at(time, record["v(hold)"], read)
        opening = top_plate_opening(record, edge, vdd)
        if opening is None:
            verdict["fault"] = "no top-plate opening"
            continue
        verdict["sampled"] = records.value_at(time, sample_voltage(record, exponent), opening - OPENING_LEAD)
        verdict["ideal"] = records.ideal_hold(x, exponent)

        flip = verdict["held"] - (records.VCM + verdict["sampled"])
        channel = records.VCM + verdict["sampled"] - verdict["ideal"]
        if (exponent, verdict["ovr"]) not in verdict["allowed"]:
            verdict["fault"] = "exponent or ovr not allowed"
        elif abs(flip) > TOLERANCE:
            verdict["fault"] = "held value off its sample"
        elif abs(channel) > TOLERANCE:
            verdict["fault"] = "sample off its ideal"
        elif abs(verdict["held"] - verdict["ideal"]) > TOLERANCE:
            verdict["fault"] = "held value off"
    return verdicts


def table(verdicts):
    lines = ["sample  edge(ns)    x(V)  exp ovr  allowed        delay(ns)  hold(V)  ideal(V)  flip(mV)  channel(mV)  error(mV)  verdict"]
    for v in verdicts:
        allowed = ",".join(f"{e}/{o}" for e, o in sorted(v["allowed"]))
        if v["held"] is None:
            lines.append(f"{v['sample']:>6}  {'-':>8}  {'-':>6}  {'-':>3} {'-':>3}  {allowed:<13}  {'-':>9}  {'-':>7}  {'-':>8}"
                         f"  {'-':>8}  {'-':>11}  {'-':>9}  {v['fault']}")
            continue
        flip = (v["held"] - records.VCM - v["sampled"]) * 1e3
        channel = (records.VCM + v["sampled"] - v["ideal"]) * 1e3
        error = (v["held"] - v["ideal"]) * 1e3
        lines.append(f"{v['sample']:>6}  {v['edge_ns']:8.2f}  {v['x']:+6.3f}  {v['exp']:>3} {v['ovr']:>3}  {allowed:<13}"
                     f"  {v['delay_ns']:9.2f}  {v['held']:7.4f}  {v['ideal']:8.4f}  {flip:+8.2f}  {channel:+11.2f}  {error:+9.2f}"
                     f"  {v['fault'] or 'ok'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bad samples of the frontend bench")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--samples", type=int, required=True)
    arguments = parser.parse_args(argv)

    try:
        vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
        record = records.read(Path(arguments.folder) / "frontend.txt", COLUMNS)
        verdicts = judge(record, arguments.samples, vdd, vddd)
    except (RecordError, KeyError, ValueError) as error:
        print(f"frontend: cannot judge the record: {error}", file=sys.stderr)
        return 1

    print(table(verdicts))
    print(f"bad_samples = {sum(bool(v['fault']) for v in verdicts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
