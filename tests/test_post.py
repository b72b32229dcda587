# ----------------------------------------------------------------------------
# test_post.py -- known answers for the benches' post scripts
# ----------------------------------------------------------------------------

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "post"))

import frontend  # noqa: E402
import records  # noqa: E402
import sine93k  # noqa: E402

VDD, VDDD = 3.3, 1.2
BOTTOM    = 1.75
OPENING   = 3.5e-9
CASES     = ROOT / "tests" / "cases"


# ============================================================================
# Synthetic records
# ============================================================================

def staircase(levels, delay=0.0, ramps=(), lag=0.0):
    """A record in which every sample is held and flagged ideally, the sample lagging the output by lag."""
    step = 0.5e-9
    time = np.arange(0, records.FIRST + len(levels) * records.PERIOD, step)
    vin = np.full_like(time, records.VCM)
    for n, x in enumerate(levels):
        start = records.FIRST + (n - 1) * records.PERIOD + 100e-9
        vin[time >= start] = records.VCM + x
    for n, slope in ramps:
        edge = records.FIRST + n * records.PERIOD
        inside = (time >= edge - 300e-9) & (time < edge + 80e-9)
        vin[inside] = records.VCM + levels[n] + slope * (time[inside] - edge)

    phase = (time - records.FIRST) % records.PERIOD
    tracking = (time < records.FIRST) | (phase >= records.PERIOD / 2 + 15e-9)
    phi1e = np.where(tracking, VDD, 0.0)
    phi1e[np.isclose(phase, 0) & (time >= records.FIRST)] = VDD / 2
    phi1 = np.where(tracking | ((phase < OPENING) & (time >= records.FIRST)), VDD, 0.0)

    def channels(shift):
        lagged = np.interp(time - shift, time, vin)
        return [np.clip(g * records.ATTENUATION * (lagged - records.VCM), -1.3, 1.6) for g in records.GAINS]

    outs = [records.VCM + v for v in channels(delay - lag)]

    # the sample freezes at the falling edge until the next track
    frozen = np.where(tracking, time, records.FIRST + np.floor((time - records.FIRST) / records.PERIOD) * records.PERIOD)
    bottoms = [np.full_like(time, BOTTOM) for _ in records.GAINS]
    tops = [BOTTOM + np.interp(frozen, time, v) for v in channels(delay)]

    hold = np.full_like(time, records.VCM)
    exp0, exp1, ovr = (np.zeros_like(time) for _ in range(3))
    for n in range(len(levels)):
        edge = records.FIRST + n * records.PERIOD
        x = float(np.interp(edge - delay, time, vin)) - records.VCM
        (exponent, over), = [sorted(records.acceptable(x))[0]]
        window = (time >= edge + 50e-9) & (time < edge + records.PERIOD)
        hold[window] = records.ideal_hold(x, exponent)
        exp0[window] = VDDD * (exponent & 1)
        exp1[window] = VDDD * (exponent >> 1)
        ovr[window] = VDDD * over
    return {"time": time, "v(vin_source)": vin, "v(hold)": hold, "v(exp0)": exp0, "v(exp1)": exp1,
            "v(ovr)": ovr, "v(xdut.phi1e)": phi1e, "v(xdut.phi1)": phi1, **{f"v(xdut.out{k})": outs[k] for k in range(4)},
            **{f"v(xdut.top{k})": tops[k] for k in range(4)}, **{f"v(xdut.bottom{k})": bottoms[k] for k in range(4)}}


def shifted(record, name, volts, sample, lead=5e-9):
    """Add volts to a column from lead before one sampling edge to the next edge."""
    edge = records.FIRST + sample * records.PERIOD
    window = (record["time"] >= edge - lead) & (record["time"] < edge + records.PERIOD)
    record[name] = record[name] + volts * window
    return record


def write(record, path, names):
    columns = ["time", *names]
    with open(path, "w") as stream:
        stream.write(" ".join(columns) + "\n")
        np.savetxt(stream, np.column_stack([record[name] for name in columns]), fmt="%.9e")


LEVELS = [0.05, 0.10, 0.20, 0.40, 0.80, 0.95, 1.05, 0.03, -0.05, -0.20, -0.40, -0.80, -1.05]


# ============================================================================
# Selection rule
# ============================================================================

class SelectionTest(unittest.TestCase):
    def test_each_range(self):
        self.assertEqual(records.acceptable(0.05), {(0, 0)})
        self.assertEqual(records.acceptable(0.20), {(1, 0)})
        self.assertEqual(records.acceptable(-0.40), {(2, 0)})
        self.assertEqual(records.acceptable(0.80), {(3, 0)})
        self.assertEqual(records.acceptable(-1.05), {(3, 1)})

    def test_threshold_allows_both_neighbours(self):
        edge = records.THRESHOLD / (8 * records.ATTENUATION)
        self.assertEqual(records.acceptable(edge), {(0, 0), (1, 0)})
        self.assertEqual(records.acceptable(-4 * edge), {(2, 0), (3, 0)})

    def test_bubble_falls_back_to_lower_gain(self):
        self.assertEqual(records.select((False, True, False, False)), (2, 0))
        self.assertEqual(records.select((True, True, True, True)), (3, 1))
        self.assertEqual(records.select((False, False, False, False)), (0, 0))

    def test_attenuation_of_the_bench(self):
        self.assertAlmostEqual(records.ATTENUATION, 0.9520, places=4)
        self.assertAlmostEqual(records.THRESHOLD, 0.970, places=6)


# ============================================================================
# frontend
# ============================================================================

class FrontendTest(unittest.TestCase):
    def judge(self, record, count=len(LEVELS)):
        return frontend.judge(record, count, VDD, VDDD)

    def faults(self, record, count=len(LEVELS)):
        return [v["fault"] for v in self.judge(record, count)]

    def test_ideal_record_has_no_bad_sample(self):
        self.assertEqual(self.faults(staircase(LEVELS)), [""] * len(LEVELS))

    # hold against its own sample

    def test_held_value_off_its_sample_by_twelve_millivolts(self):
        record = staircase(LEVELS)
        record["v(hold)"] = record["v(hold)"] + 0.012 * (record["time"] > records.FIRST + 3 * records.PERIOD)
        faults = self.faults(record)
        self.assertEqual(faults[:3], ["", "", ""])
        self.assertTrue(all(fault == "held value off its sample" for fault in faults[3:]))

    def test_top_plate_charge_after_opening_is_not_read(self):
        record = staircase(LEVELS)
        edge = records.FIRST + 4 * records.PERIOD
        window = (record["time"] >= edge + OPENING + 1e-9) & (record["time"] < edge + records.PERIOD / 2)
        record["v(xdut.top3)"] = record["v(xdut.top3)"] + 0.012 * window
        self.assertEqual(self.faults(record), [""] * len(LEVELS))

    def test_charge_before_opening_is_read(self):
        record = staircase(LEVELS)
        edge = records.FIRST + 4 * records.PERIOD
        window = (record["time"] >= edge + 1e-9) & (record["time"] < edge + records.PERIOD / 2)
        record["v(xdut.top3)"] = record["v(xdut.top3)"] + 0.012 * window
        faults = self.faults(record)
        self.assertEqual(faults[4], "held value off its sample")
        self.assertEqual(faults[:4] + faults[5:], [""] * (len(LEVELS) - 1))

    def test_top_plate_that_never_opens(self):
        record = staircase(LEVELS)
        record["v(xdut.phi1)"] = np.full_like(record["time"], VDD)
        self.assertEqual(set(self.faults(record)), {"no top-plate opening"})

    def test_nine_millivolts_passes(self):
        record = staircase(LEVELS)
        record["v(hold)"] = record["v(hold)"] - 0.009
        self.assertEqual(self.faults(record), [""] * len(LEVELS))

    def test_held_value_twice_its_sample(self):
        record = staircase(LEVELS)
        record["v(hold)"] = records.VCM + 2 * (record["v(hold)"] - records.VCM)
        self.assertTrue(all(fault == "held value off its sample" for fault in self.faults(record)))

    def test_held_value_of_wrong_sign(self):
        record = staircase(LEVELS)
        record["v(hold)"] = 2 * records.VCM - record["v(hold)"]
        self.assertTrue(all(fault == "held value off its sample" for fault in self.faults(record)))

    # sample against its ideal

    def test_sample_off_its_ideal_with_hold_following(self):
        record = staircase(LEVELS)
        for name in ("v(xdut.top0)", "v(hold)"):
            shifted(record, name, 0.012, 1)
        faults = self.faults(record)
        self.assertEqual(faults[1], "sample off its ideal")
        self.assertEqual(faults[:1] + faults[2:], [""] * (len(LEVELS) - 1))

    def test_parts_that_cancel_are_caught(self):
        record = staircase(LEVELS)
        shifted(record, "v(xdut.top0)", -0.012, 1)
        verdict = self.judge(record)[1]
        self.assertAlmostEqual(verdict["held"] - verdict["ideal"], 0.0, places=9)
        self.assertEqual(verdict["fault"], "held value off its sample")

    def test_parts_within_tolerance_that_add_up_are_caught(self):
        record = staircase(LEVELS)
        shifted(record, "v(xdut.top0)", 0.006, 1)
        shifted(record, "v(hold)", 0.012, 1)
        self.assertEqual(self.faults(record)[1], "held value off")

    def test_sample_twice_too_large(self):
        record = staircase(LEVELS)
        for k in range(4):
            name = f"v(xdut.top{k})"
            record[name] = BOTTOM + 2 * (record[name] - BOTTOM)
        record["v(hold)"] = records.VCM + 2 * (record["v(hold)"] - records.VCM)
        self.assertTrue(all(fault == "sample off its ideal" for fault in self.faults(record)))

    def test_top_and_bottom_swapped(self):
        record = staircase(LEVELS)
        for k in range(4):
            record[f"v(xdut.top{k})"], record[f"v(xdut.bottom{k})"] = record[f"v(xdut.bottom{k})"], record[f"v(xdut.top{k})"]
        self.assertTrue(all(fault == "held value off its sample" for fault in self.faults(record)))

    def test_known_figures(self):
        record = staircase(LEVELS)
        shifted(record, "v(xdut.top0)", 0.003, 1)
        shifted(record, "v(hold)", -0.004, 1)
        verdict = self.judge(record)[1]
        self.assertEqual(verdict["exp"], 0)
        self.assertAlmostEqual((verdict["held"] - records.VCM - verdict["sampled"]) * 1e3, -7.0, places=6)
        self.assertAlmostEqual((records.VCM + verdict["sampled"] - verdict["ideal"]) * 1e3, 3.0, places=6)
        self.assertAlmostEqual(verdict["sampled"], 8 * records.ATTENUATION * 0.10 + 0.003, places=9)
        self.assertEqual(verdict["fault"], "")

    def test_only_the_selected_channel_counts_in_both_orders(self):
        levels = [0.05, 0.20, 0.05, 0.20]
        for selected, other in ((0, 1), (1, 0)):
            samples = [n for n, x in enumerate(levels) if x == (0.05 if selected == 0 else 0.20)]
            record = staircase(levels)
            for n in samples:
                shifted(record, f"v(xdut.top{other})", 0.050, n)
            self.assertEqual(self.faults(record, len(levels)), [""] * len(levels), (selected, other))
            record = staircase(levels)
            for n in samples:
                shifted(record, f"v(xdut.top{selected})", 0.050, n)
            faults = self.faults(record, len(levels))
            self.assertEqual([n for n, fault in enumerate(faults) if fault], samples, (selected, other))

    # exponent

    def test_exponent_bits_swapped(self):
        record = staircase(LEVELS)
        record["v(exp0)"], record["v(exp1)"] = record["v(exp1)"], record["v(exp0)"]
        faults = self.faults(record)
        wrong = [n for n, x in enumerate(LEVELS) if min(records.acceptable(x))[0] in (1, 2)]
        self.assertEqual([n for n, fault in enumerate(faults) if fault], wrong)

    def test_ovr_stuck_high(self):
        record = staircase(LEVELS)
        record["v(ovr)"] = np.full_like(record["time"], VDDD)
        faults = self.faults(record)
        self.assertEqual([n for n, fault in enumerate(faults) if fault], [n for n, x in enumerate(LEVELS) if abs(x) < 1.0])

    def test_rising_clock_edge_is_no_sample(self):
        record = staircase(LEVELS)
        record["v(xdut.phi1e)"] = VDD - record["v(xdut.phi1e)"]
        self.assertTrue(all(fault == "no sampling edge" for fault in self.faults(record)))

    # ramp

    def test_ramp_uses_the_delay_to_the_sample(self):
        levels = [0.05, 0.1274, -0.10]
        record = staircase(levels, delay=25e-9, lag=5e-9, ramps=[(1, 0.584e6)])
        edge = records.FIRST + records.PERIOD
        self.assertAlmostEqual(frontend.sample_delay(record, edge, 0) * 1e9, 25.0, delta=0.1)
        self.assertEqual(self.faults(record, 3), ["", "", ""])

    def test_delay_ignores_the_channel_static_error(self):
        levels = [0.05, 0.1274, -0.10]
        record = staircase(levels, delay=25e-9, ramps=[(1, 0.584e6)])
        shifted(record, "v(xdut.top0)", -0.006, 1, lead=900e-9)
        edge = records.FIRST + records.PERIOD
        self.assertAlmostEqual(frontend.sample_delay(record, edge, 0) * 1e9, 25.0, delta=0.1)
        verdict = self.judge(record, 3)[1]
        self.assertAlmostEqual((records.VCM + verdict["sampled"] - verdict["ideal"]) * 1e3, -6.0, delta=0.05)

    def test_falling_ramp_on_gain_two(self):
        levels = [0.05, -0.5095, -0.10]
        record = staircase(levels, delay=18e-9, ramps=[(1, -0.5e6)])
        edge = records.FIRST + records.PERIOD
        self.assertAlmostEqual(frontend.sample_delay(record, edge, 2) * 1e9, 18.0, delta=0.1)
        self.assertAlmostEqual(frontend.sample_delay(record, edge, 3) * 1e9, 18.0, delta=0.1)
        self.assertEqual(self.faults(record, 3), ["", "", ""])

    def test_ramp_sampled_late_is_caught(self):
        levels = [0.05, 0.1000, -0.10]
        record = staircase(levels, delay=20e-9, ramps=[(1, 0.584e6)])
        edge = records.FIRST + records.PERIOD
        late = float(np.interp(edge + 5e-9 - 20e-9, record["time"], record["v(vin_source)"])) - records.VCM
        window = (record["time"] > edge) & (record["time"] < edge + 1000e-9)
        record["v(xdut.top0)"][window] = BOTTOM + 8 * records.ATTENUATION * late
        record["v(hold)"][(record["time"] > edge + 50e-9) & (record["time"] < edge + records.PERIOD)] = records.ideal_hold(late, 0)
        self.assertEqual(self.faults(record, 3), ["", "sample off its ideal", ""])

    def test_ramp_too_short_has_no_delay(self):
        levels = [0.05, 0.1274, -0.10]
        record = staircase(levels, delay=20e-9, ramps=[(1, 0.584e6)])
        edge = records.FIRST + records.PERIOD
        early = (record["time"] >= edge - 300e-9) & (record["time"] < edge - 150e-9)
        record["v(vin_source)"][early] = records.VCM + 0.1274 - 0.584e6 * 150e-9
        self.assertIsNone(frontend.sample_delay(record, edge, 0))
        self.assertEqual(self.faults(record, 3)[1], "no channel delay on the ramp")

    def test_ramp_on_a_clipped_channel_has_no_delay(self):
        record = staircase([0.05, 0.30, -0.10], delay=20e-9, ramps=[(1, 0.584e6)])
        edge = records.FIRST + records.PERIOD
        self.assertIsNone(frontend.sample_delay(record, edge, 0))
        self.assertAlmostEqual(frontend.sample_delay(record, edge, 2) * 1e9, 20.0, delta=0.1)

    # files

    def test_main_prints_the_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            write(staircase(LEVELS), Path(folder) / "frontend.txt", frontend.COLUMNS)
            output = io.StringIO()
            with redirect_stdout(output), EnvironmentOf(VDD, VDDD):
                code = frontend.main(["--folder", folder, "--samples", str(len(LEVELS))])
        self.assertEqual(code, 0)
        self.assertIn("bad_samples = 0", output.getvalue())

    def test_main_counts_bad_samples(self):
        record = staircase(LEVELS)
        shifted(record, "v(hold)", 0.012, 2)
        shifted(record, "v(xdut.top1)", 0.012, 4)
        shifted(record, "v(hold)", 0.012, 4)
        with tempfile.TemporaryDirectory() as folder:
            write(record, Path(folder) / "frontend.txt", frontend.COLUMNS)
            output = io.StringIO()
            with redirect_stdout(output), EnvironmentOf(VDD, VDDD):
                code = frontend.main(["--folder", folder, "--samples", str(len(LEVELS))])
        self.assertEqual(code, 0)
        self.assertIn("bad_samples = 2", output.getvalue())

    def test_missing_and_garbled_records_fail(self):
        cases = (None, "garbled_record.txt", "missing_column_record.txt", "empty_record.txt",
                 "frontend_garbled_sample.txt", "frontend_missing_bottom.txt")
        for case in cases:
            with tempfile.TemporaryDirectory() as folder:
                if case:
                    (Path(folder) / "frontend.txt").write_text((CASES / case).read_text())
                with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()), EnvironmentOf(VDD, VDDD):
                    code = frontend.main(["--folder", folder, "--samples", "3"])
                self.assertEqual(code, 1, case)

    def test_garbled_case_is_read_past_its_header(self):
        header = (CASES / "frontend_garbled_sample.txt").read_text().splitlines()[0].split()
        self.assertTrue(all(name in header for name in frontend.COLUMNS))


# ============================================================================
# sine93k
# ============================================================================

class SineTest(unittest.TestCase):
    def rows(self, held, exps, drifts):
        return [{"sample": n, "edge_ns": 0.0, "vin": records.VCM, "exp": e, "ovr": 0, "held": h, "drift": d}
                for n, (h, e, d) in enumerate(zip(held, exps, drifts))]

    def test_peak_floor_and_drift_in_both_orders(self):
        held = [records.VCM + 0.95, records.VCM - 0.97, records.VCM + 0.20, records.VCM - 0.46]
        exps = [1, 3, 0, 2]
        drifts = [0.0001, -0.0004, 0.0002, 0.0]
        for order in (slice(None), slice(None, None, -1)):
            values = sine93k.figures(self.rows(held[order], exps[order], drifts[order]))
            self.assertAlmostEqual(values["held_peak_fs"], 0.97)
            self.assertAlmostEqual(values["held_floor_fs"], 0.46)
            self.assertAlmostEqual(values["hold_drift_mv"], 0.4)

    def test_gain_eight_samples_do_not_set_the_floor(self):
        values = sine93k.figures(self.rows([records.VCM + 0.10, records.VCM + 0.60], [0, 1], [0, 0]))
        self.assertAlmostEqual(values["held_floor_fs"], 0.60)

    def test_no_scaled_sample_fails(self):
        with self.assertRaises(records.RecordError):
            sine93k.figures(self.rows([records.VCM + 0.10], [0], [0]))

    def test_measure_reads_hold_at_both_ends(self):
        record = staircase(LEVELS[:4])
        edge = records.FIRST + 2 * records.PERIOD
        late = (record["time"] > edge + 600e-9) & (record["time"] < edge + records.PERIOD)
        record["v(hold)"][late] += 0.0003
        rows = sine93k.measure(record, 4, VDD, VDDD)
        self.assertAlmostEqual(rows[2]["drift"] * 1e3, 0.3, places=6)
        self.assertAlmostEqual(rows[1]["drift"], 0.0, places=9)
        self.assertEqual([row["exp"] for row in rows], [0, 0, 1, 2])

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with redirect_stderr(io.StringIO()), EnvironmentOf(VDD, VDDD):
                self.assertEqual(sine93k.main(["--folder", folder, "--samples", "4"]), 1)


class EnvironmentOf:
    def __init__(self, vdd, vddd):
        self.values = {"SIGNOFF_VDD": str(vdd), "SIGNOFF_VDDD": str(vddd)}

    def __enter__(self):
        self.saved = {name: os.environ.get(name) for name in self.values}
        os.environ.update(self.values)

    def __exit__(self, *exception):
        for name, value in self.saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


if __name__ == "__main__":
    unittest.main()
