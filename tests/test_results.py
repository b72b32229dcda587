# ----------------------------------------------------------------------------
# test_results.py -- README results table from a signoff table
# ----------------------------------------------------------------------------

import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402

CASES  = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "kinrange.toml"


class ResultsTable(unittest.TestCase):

    def setUp(self):
        self.names = results.row_names(CONFIG)

    def test_known_table(self):
        records = list(results.rows((CASES / "results_table.md").read_text(), self.names))
        self.assertEqual([r["Name"] for r in records], ["skew", "offset"])
        self.assertEqual(records[1]["Worst"], "-3.2039")
        text = results.markdown(records, "run A")
        self.assertIn("| offset | -3.2039 | at least -4, at most 4 | 0.7961 | mV |", text)
        self.assertIn("| skew | 0.067 | at most 1 | 0.933 | ns |", text)
        self.assertIn("run A", text)

    def record(self, limit, worst, least="", greatest=""):
        return {"Row": "row", "Limit": limit, "Worst": worst, "Least": least, "Greatest": greatest}

    def test_margin_two_sided_takes_the_nearer_bound(self):
        self.assertAlmostEqual(results.margin(self.record("at least -4, at most 4", "-3.2", "-3.2", "2.0")), 0.8)
        self.assertAlmostEqual(results.margin(self.record("at least -4, at most 4", "3.2", "-2.0", "3.2")), 0.8)
        self.assertAlmostEqual(results.margin(self.record("at least -4, at most 4", "-1.5", "-1.5", "0.5")), 2.5)

    def test_margin_sign(self):
        self.assertAlmostEqual(results.margin(self.record("at most 1", "1.25")), -0.25)
        self.assertAlmostEqual(results.margin(self.record("at least 45", "63.5")), 18.5)
        self.assertAlmostEqual(results.margin(self.record("at least 0.45", "0.40")), -0.05)

    def test_margin_of_a_row_not_measured_is_empty(self):
        self.assertIsNone(results.margin(self.record("at most 2", "")))

    def test_garbled_limit_fails(self):
        with self.assertRaises(results.TableError):
            results.margin(self.record("about 4", "1"))
        with self.assertRaises(results.TableError):
            results.margin(self.record("at most four", "1"))

    def test_unknown_row_fails(self):
        text = (CASES / "results_table.md").read_text().replace("Systematic sampling skew", "Skew")
        with self.assertRaises(results.TableError):
            list(results.rows(text, self.names))

    def test_missing_cell_fails(self):
        text = (CASES / "results_table.md").read_text().replace("| 0.067 | ns |", "| ns |")
        with self.assertRaises(results.TableError):
            list(results.rows(text, self.names))

    def test_empty_table_fails(self):
        with self.assertRaises(results.TableError):
            list(results.rows("", self.names))


if __name__ == "__main__":
    unittest.main()
