import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import pole_zero_map  # noqa: E402


def known_loop(frequency, pair_damping=0.3):
    """Gain 1000, real poles at 20 kHz and 60 MHz, a pair at 15 MHz, zeros at 3 and 120 MHz."""
    s = 2j * np.pi * frequency
    natural = 2 * np.pi * 15e6
    numerator = (1 + s / (2 * np.pi * 3e6)) * (1 + s / (2 * np.pi * 120e6))
    denominator = ((1 + s / (2 * np.pi * 20e3)) * (1 + s / (2 * np.pi * 60e6))
                   * (1 + 2 * pair_damping * s / natural + (s / natural) ** 2))
    return 1000 * numerator / denominator


def expected(frequency, damping=None):
    return pole_zero_map.Root(frequency, 1.0 if damping is None else damping, damping is not None, False)


class Fit(unittest.TestCase):

    def assertRootsMatch(self, found, wanted):
        self.assertEqual(len(found), len(wanted), msg=found)
        for root, target in zip(found, wanted):
            self.assertAlmostEqual(root.frequency / target.frequency, 1.0, delta=0.01, msg=found)
            self.assertEqual(root.complex_pair, target.complex_pair, msg=found)
            self.assertAlmostEqual(root.damping / target.damping, 1.0, delta=0.01, msg=found)

    def test_known_function(self):
        frequency = np.geomspace(1e3, 1e9, 241)
        fit = pole_zero_map.fit_loop(frequency, known_loop(frequency))
        self.assertLess(fit.error, 1e-4)
        self.assertRootsMatch(pole_zero_map.describe(fit.pole_list()),
                              [expected(20e3), expected(15e6, 0.3), expected(60e6)])
        self.assertRootsMatch(pole_zero_map.describe(fit.zeros()), [expected(3e6), expected(120e6)])

    def test_right_half_plane_pair_is_kept(self):
        frequency = np.geomspace(1e3, 1e9, 241)
        fit = pole_zero_map.fit_loop(frequency, known_loop(frequency, pair_damping=-0.3))
        pairs = [root for root in pole_zero_map.describe(fit.pole_list()) if root.complex_pair]
        self.assertEqual(len(pairs), 1, msg=pairs)
        self.assertTrue(pairs[0].right_half)
        self.assertAlmostEqual(pairs[0].frequency / 15e6, 1.0, delta=0.01)
        self.assertAlmostEqual(pairs[0].damping, -0.3, delta=0.003)

    def test_closed_loop_poles(self):
        frequency = np.geomspace(1e3, 1e9, 241)
        fit = pole_zero_map.fit_loop(frequency, known_loop(frequency))
        for root in fit.closed_loop_poles():
            s = root / (2 * np.pi)
            self.assertLess(abs(1 + complex(known_loop(np.array([s / 1j]))[0])), 1e-3 * abs(known_loop(np.array([1e3]))[0]))


class LoopData(unittest.TestCase):

    def test_clean_file_reads(self):
        frequency, data = pole_zero_map.read_loop(CASES / "pole_zero_clean.txt")
        self.assertEqual(len(frequency), 25)
        self.assertAlmostEqual(abs(data[0]), 1e3 / math.sqrt(1 + 0.01), delta=1e-6)

    def test_nan_fails(self):
        with self.assertRaisesRegex(pole_zero_map.MapError, "line 14: not finite"):
            pole_zero_map.read_loop(CASES / "pole_zero_nan.txt")

    def test_missing_column_fails(self):
        with self.assertRaisesRegex(pole_zero_map.MapError, "line 9: 2 columns"):
            pole_zero_map.read_loop(CASES / "pole_zero_short_row.txt")

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            pole_zero_map.read_loop(CASES / "pole_zero_absent.txt")


if __name__ == "__main__":
    unittest.main()
