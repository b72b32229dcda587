# ----------------------------------------------------------------------------
# test_logic.py -- controller testbench counts and functional cells
# ----------------------------------------------------------------------------

import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import functional_cells  # noqa: E402
import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


class Counts(unittest.TestCase):

    def test_known_count(self):
        text = (CASES / "logic_bench.txt").read_text()
        self.assertEqual(logic.read_count(text, "failures"), 3)
        self.assertEqual(logic.read_count(text, "checks"), 455)

    def test_missing_count(self):
        text = (CASES / "logic_bench.txt").read_text().replace("failures = 3\n", "")
        with self.assertRaises(logic.LogicError):
            logic.read_count(text, "failures")

    def test_garbled_count(self):
        for value in ("x", "-1", "3.0", ""):
            text = f"failures = {value}\n"
            with self.assertRaises(logic.LogicError, msg=value):
                logic.read_count(text, "failures")

    def test_repeated_count(self):
        with self.assertRaises(logic.LogicError):
            logic.read_count("failures = 0\nfailures = 2\n", "failures")

    def test_name_not_a_prefix(self):
        with self.assertRaises(logic.LogicError):
            logic.read_count("reset_failures = 0\n", "failures")


class FunctionalCells(unittest.TestCase):

    def test_specify_dropped_and_delayed_tied(self):
        text, blocks, wires = functional_cells.functional((CASES / "cells_specify.v").read_text())
        self.assertEqual((blocks, wires), (2, 1))
        self.assertNotIn("specify", text)
        self.assertNotIn("$setuphold", text)
        for pin in ("D", "RESET_B", "CLK"):
            self.assertIn(f"assign delayed_{pin} = {pin};", text)
        self.assertIn("not (Y, A);", text)

    def test_no_specify_fails(self):
        with self.assertRaises(ValueError):
            functional_cells.functional("module empty; endmodule\n")


if __name__ == "__main__":
    unittest.main()
