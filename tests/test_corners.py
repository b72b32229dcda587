# ----------------------------------------------------------------------------
# test_corners.py -- datasheet table of every row at every corner
# ----------------------------------------------------------------------------

import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import corners  # noqa: E402

CASES = ROOT / "tests" / "cases"


class Corners(unittest.TestCase):

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_known_values(self):
        table = corners.read_values(CASES / "corner_values.csv")
        self.assertEqual(table["offset"]["corners"], {"slow_hot": ["-2.4152", "1.9"], "typ": ["-2.176"]})
        self.assertEqual(table["noise"]["corners"], {"fast_cold": ["88.27"]})
        text = corners.rst(table, corners.limits(ROOT / "signoff" / "kinrange.toml"), "the run")
        self.assertIn("at least -4, at most 4 mV", text)
        self.assertIn("     - -2.415 to 1.9", text)
        self.assertIn("Figures of the run.", text)

    def test_missing_and_garbled(self):
        with self.assertRaises(corners.TableError):
            corners.read_values(self.folder / "absent.csv")
        garbled = self.folder / "garbled.csv"
        garbled.write_text("name,value\noffset,1\n")
        with self.assertRaises(corners.TableError):
            corners.read_values(garbled)
        unknown = self.folder / "unknown.csv"
        unknown.write_text("row,where,value,unit,netlist\noffset,unknown_corner,1,mV,schematic\n")
        with self.assertRaises(corners.TableError):
            corners.read_values(unknown)

    def test_row_in_no_configuration(self):
        table = {"made_up_row": {"netlist": "schematic", "corners": {"typ": ["1"]}}}
        with self.assertRaises(corners.TableError):
            corners.rst(table, {}, "the run")


if __name__ == "__main__":
    unittest.main()
