# ----------------------------------------------------------------------------
# test_simtime.py -- simulation-time tables from ngspice logs
# ----------------------------------------------------------------------------

import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import simtime  # noqa: E402

CASES = ROOT / "tests" / "cases"


def make_spec(root, runs):
    for bench, corner, log in runs:
        folder = root / bench / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / log, folder / "run.log")
        shutil.copy(CASES / "simtime_deck.sp", folder / "run.sp")
    return root


class SimulationTime(unittest.TestCase):

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_run(self):
        run = simtime.parse_run((CASES / "simtime_run.log").read_text())
        self.assertEqual(run["seconds"], 84.0)
        self.assertEqual(run["iterations"] / run["accepted"], 4.0)
        self.assertFalse(run["stopped"])

    def test_per_period(self):
        spec = make_spec(self.folder, [("frontend", "typ", "simtime_run.log")])
        table = simtime.collect(spec, ["frontend"])
        line = simtime.period_rows(table, ["frontend"])[2]
        self.assertEqual(line, "| frontend | typ | 4 | 84 | 21.0 | 4.00 |")

    def test_stopped_run_has_no_figure(self):
        spec = make_spec(self.folder, [("frontend", "typ", "simtime_run.log"),
                                       ("frontend", "fast_cold", "simtime_stopped.log")])
        table = simtime.collect(spec, ["frontend"])
        lines = simtime.period_rows(table, ["frontend"])
        self.assertIn("| frontend | fast_cold | 4 | stopped | | |", lines)

    def test_bench_totals(self):
        spec = make_spec(self.folder, [("frontend", "typ", "simtime_run.log"),
                                       ("frontend", "fast_cold", "simtime_stopped.log"),
                                       ("offset", "typ_sample_1", "simtime_stopped.log")])
        lines, total, untimed = simtime.bench_rows(simtime.collect(spec, ["frontend"]))
        self.assertEqual(total, 170.0)
        self.assertIn("| frontend | 2 | 127 | 84 |", lines)
        self.assertEqual(untimed, [])

    def test_longest_run_in_both_orders(self):
        spec = make_spec(self.folder, [("reset", "a_corner", "simtime_stopped.log"),
                                       ("reset", "b_corner", "simtime_run.log"),
                                       ("supply", "a_corner", "simtime_run.log"),
                                       ("supply", "b_corner", "simtime_stopped.log")])
        lines, _, _ = simtime.bench_rows(simtime.collect(spec, []))
        self.assertIn("| reset | 2 | 127 | 84 |", lines)
        self.assertIn("| supply | 2 | 127 | 84 |", lines)

    def test_garbled_log_fails(self):
        with self.assertRaises(simtime.TimeError):
            simtime.parse_run((CASES / "simtime_garbled.log").read_text())

    def test_missing_bench_fails(self):
        spec = make_spec(self.folder, [("offset", "typ_sample_1", "simtime_run.log")])
        with self.assertRaises(simtime.TimeError):
            simtime.collect(spec, ["frontend"])

    def test_missing_log_fails(self):
        (self.folder / "frontend" / "typ").mkdir(parents=True)
        self.assertEqual(simtime.main([str(self.folder)]), 1)

    def test_command_bench_untimed(self):
        make_spec(self.folder, [("frontend", "typ", "simtime_run.log"), ("sine93k", "typ", "simtime_run.log")])
        (self.folder / "model" / "typ").mkdir(parents=True)
        (self.folder / "model" / "typ" / "command.log").write_text("gain8_diff_mv = 0.5\n")
        table = simtime.collect(self.folder, ["frontend", "sine93k"])
        self.assertEqual(table["model"], [{"corner": "typ", "untimed": True, "command": True}])
        lines, total, untimed = simtime.bench_rows(table)
        self.assertIn("| model | 1 | not timed | |", lines)
        self.assertEqual(untimed, ["model"])


if __name__ == "__main__":
    unittest.main()
