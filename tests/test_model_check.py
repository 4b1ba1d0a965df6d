import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_check
from model_check import CheckError

CASES = Path(__file__).resolve().parent / "cases"


class DatasheetTypical(unittest.TestCase):

    def setUp(self):
        self.text = (CASES / "model_row.rst").read_text()

    def test_reads_the_typical_figure(self):
        self.assertEqual(model_check.datasheet_typical(self.text), 3.16)

    def test_row_twice_fails(self):
        table = self.text[self.text.index("Model\n~~~~~"):]
        with self.assertRaisesRegex(CheckError, "2 times"):
            model_check.datasheet_typical(self.text + "\n" + table)

    def test_row_missing_fails(self):
        with self.assertRaisesRegex(CheckError, "0 times"):
            model_check.datasheet_typical(self.text.replace("Unity-gain frequency of the model", "Unity gain"))

    def test_other_unit_fails(self):
        with self.assertRaisesRegex(CheckError, "not a figure in MHz"):
            model_check.datasheet_typical(self.text.replace("     - MHz", "     - kHz"))


if __name__ == "__main__":
    unittest.main()
