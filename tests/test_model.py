# ----------------------------------------------------------------------------
# test_model.py -- model parameters, trip points and SNR from known signals
# ----------------------------------------------------------------------------

import math
import pathlib
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402


def ramp_table(start, stop, points, columns):
    time = np.linspace(start, stop, points)
    return dict({"time": time}, **{name: function(time) for name, function in columns.items()})


class Waveforms(unittest.TestCase):

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_falling_edge_and_crossing(self):
        table = ramp_table(0.0, 10e-9, 101, {"v(phi1)": lambda t: 3.3 - 0.33e9 * t})
        self.assertAlmostEqual(bench.falling_edge(table, "v(phi1)", 1.65, 0.0), 5e-9, delta=1e-12)
        rising = ramp_table(0.0, 10e-9, 101, {"v(out)": lambda t: 0.2e9 * t})
        self.assertAlmostEqual(bench.crossing(rising, "v(out)", 1.0, 0.0, 10e-9), 5e-9, delta=1e-12)
        with self.assertRaises(bench.ModelError):
            bench.falling_edge(rising, "v(out)", 1.0, 0.0)

    def test_missing_and_garbled_record(self):
        with self.assertRaises(bench.ModelError):
            bench.read_table(self.folder / "absent.txt")
        garbled = self.folder / "garbled.txt"
        garbled.write_text("time v(vin)\n0.0 1.5\n1e-9 one\n")
        with self.assertRaises(bench.ModelError):
            bench.read_table(garbled)
        short = self.folder / "short.txt"
        short.write_text("time v(vin) v(hold)\n0.0 1.5\n1e-9 1.5\n")
        with self.assertRaises(bench.ModelError):
            bench.read_table(short)

    def test_value_outside_record(self):
        table = ramp_table(0.0, 1e-6, 11, {"v(vin)": lambda t: 1.5 + 0 * t})
        with self.assertRaises(bench.ModelError):
            bench.value_at(table, "v(vin)", 2e-6)


class Fit(unittest.TestCase):

    def make_samples(self, gain, offset, behind, aperture):
        samples = []
        for value, slope in ((-0.08, 0.0), (0.08, 0.0), (0.0, 0.5e6)):
            seen = value - slope * behind
            cs = [VCM_CS + g * seen + o for g, o in zip(gain, offset)]
            samples.append({"input": value, "slope": slope, "return": 1.5, "cs": cs,
                            "hold": 1.5 + 1.001 * cs[0] + 0.002, "aperture": aperture})
        return samples

    def test_known_channels(self):
        gain = [7.7, 3.85, 1.93, 0.97]
        offset = [1e-3, -2e-3, 0.5e-3, 0.0]
        bandwidth = [15e6] * 4
        lag = 1.0 / (2 * math.pi * 15e6)
        channels, sha_gain, sha_offset, aperture_ns = bench.fit_channels(
            self.make_samples(gain, offset, 15e-9, 1e-9), bandwidth)
        for k in range(4):
            self.assertAlmostEqual(channels[k]["gain"], gain[k], places=9)
            self.assertAlmostEqual(channels[k]["offset"], offset[k], places=9)
            self.assertAlmostEqual(channels[k]["tau_ns"], lag * 1e9, places=6)
            self.assertAlmostEqual(channels[k]["delay_ns"], 15.0 - lag * 1e9 + 1.0, places=6)
        self.assertAlmostEqual(sha_gain, 1.001, places=9)
        self.assertAlmostEqual(sha_offset, 0.002, places=9)
        self.assertAlmostEqual(aperture_ns, 1.0, places=9)

    def test_lag_longer_than_delay(self):
        samples = self.make_samples([8.0] * 4, [0.0] * 4, 2e-9, 0.0)
        with self.assertRaises(bench.ModelError):
            bench.fit_channels(samples, [15e6] * 4)


VCM_CS = 0.0


class Trips(unittest.TestCase):

    def test_rising_and_falling(self):
        levels = [2.460 + 0.001 * i for i in range(21)]
        flags = [level > 2.4745 for level in levels]
        self.assertAlmostEqual(bench.trip_point(levels, flags, True), 2.4745, places=9)
        low = [0.520 + 0.001 * i for i in range(21)]
        set_low = [level < 0.5265 for level in low]
        self.assertAlmostEqual(bench.trip_point(low, set_low, False), 0.5265, places=9)

    def test_no_decision_change(self):
        with self.assertRaises(bench.ModelError):
            bench.trip_point([0.0, 0.001, 0.002], [False, False, False], True)
        with self.assertRaises(bench.ModelError):
            bench.trip_point([0.0, 0.001, 0.002], [False, True, True], False)


class SignalToNoise(unittest.TestCase):

    def test_known_noise(self):
        samples, cycles = 2048, 381
        n = np.arange(samples)
        sine = np.sin(2 * np.pi * cycles * n / samples)
        noise = np.random.default_rng(1).normal(0.0, 1.0, samples)
        noise *= math.sqrt(0.5) * 10 ** (-40 / 20) / noise.std()
        self.assertAlmostEqual(bench.snr_db(sine + noise, cycles), 40.0, delta=0.3)
        self.assertAlmostEqual(bench.snr_db(sine + 2 * noise, cycles), 34.0, delta=0.3)

    def test_reconstruct_scales_by_exponent(self):
        values = bench.reconstruct([2.0, 2.0, 1.0], [3, 0, 1])
        step = 2.0 / 1024
        self.assertAlmostEqual(values[0], 0.5 + step / 2, places=9)
        self.assertAlmostEqual(values[1], (0.5 + step / 2) / 8, places=9)
        self.assertAlmostEqual(values[2], (-0.5 + step / 2) / 4, places=9)

    def test_too_short(self):
        with self.assertRaises(bench.ModelError):
            bench.snr_db([0.0, 1.0, 0.0, -1.0], 1)


class Printed(unittest.TestCase):

    def test_printed_values(self):
        text = "bandwidth0_hz       =  1.443144e+07\ntrack0_v = 5.38e-04\n"
        self.assertEqual(bench.printed(text, "bandwidth0_hz"), 1.443144e7)
        self.assertEqual(bench.printed(text, "track0_v"), 5.38e-4)
        with self.assertRaises(bench.ModelError):
            bench.printed(text, "hold_v")
        with self.assertRaises(bench.ModelError):
            bench.printed("hold_v = nan_value\n", "hold_v")


if __name__ == "__main__":
    unittest.main()
