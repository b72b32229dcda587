# ----------------------------------------------------------------------------
# test_flow.py -- figures read from the controller's flow reports
# ----------------------------------------------------------------------------

import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run  # noqa: E402

CASES = ROOT / "tests" / "cases"


class Metrics(unittest.TestCase):

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_metrics(self):
        path = CASES / "flow_metrics.json"
        self.assertEqual(run.read_metric(path, "detailedroute__route__drc_errors"), 2)
        self.assertEqual(run.read_metric(path, "detailedroute__antenna__violating__nets"), 1)

    def test_missing_metric(self):
        with self.assertRaises(run.FlowError):
            run.read_metric(CASES / "flow_metrics.json", "finish__timing__setup__ws")

    def test_metric_not_a_number(self):
        with self.assertRaises(run.FlowError):
            run.read_metric(CASES / "flow_metrics.json", "detailedroute__flow__warnings__count")

    def test_garbled_and_missing_file(self):
        garbled = self.folder / "garbled.json"
        garbled.write_text('{"detailedroute__route__drc_errors": ')
        with self.assertRaises(run.FlowError):
            run.read_metric(garbled, "detailedroute__route__drc_errors")
        with self.assertRaises(run.FlowError):
            run.read_metric(self.folder / "absent.json", "detailedroute__route__drc_errors")


class Markers(unittest.TestCase):

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_markers(self):
        self.assertEqual(run.count_markers(CASES / "flow_drc.lyrdb"), {"M1.b": 2, "M2.a": 1})

    def test_cut_report(self):
        text = (CASES / "flow_drc.lyrdb").read_text()
        cut = self.folder / "cut.lyrdb"
        cut.write_text(text[: text.index("</items>")])
        with self.assertRaises(run.FlowError):
            run.count_markers(cut)

    def test_marker_without_category(self):
        text = (CASES / "flow_drc.lyrdb").read_text().replace("<category>'M2.a'</category>\n   <cell>", "<cell>")
        bad = self.folder / "bad.lyrdb"
        bad.write_text(text)
        with self.assertRaises(run.FlowError):
            run.count_markers(bad)


class Slack(unittest.TestCase):

    def test_known_slack(self):
        setup, hold = run.read_slack((CASES / "flow_slack.txt").read_text())
        self.assertEqual(setup, -0.042)
        self.assertEqual(hold, 0.1205)

    def test_swapped_checks(self):
        text = "worst slack min 1.5\nworst slack max 0.25\n"
        self.assertEqual(run.read_slack(text), (0.25, 1.5))

    def test_missing_and_repeated(self):
        with self.assertRaises(run.FlowError):
            run.read_slack("worst slack max 1.0\n")
        with self.assertRaises(run.FlowError):
            run.read_slack("worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n")

    def test_garbled(self):
        with self.assertRaises(run.FlowError):
            run.read_slack("worst slack max INF\nworst slack min 0.1\n")

    def test_worst_in_both_orders(self):
        self.assertEqual(run.worst({"slow": 0.5, "fast": -0.25}), (-0.25, "fast"))
        self.assertEqual(run.worst({"slow": -0.25, "fast": 0.5}), (-0.25, "slow"))
        with self.assertRaises(run.FlowError):
            run.worst({})


if __name__ == "__main__":
    unittest.main()
