import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "damping.py"
DECKS = ["damping_rlc.sp", "damping_switched.sp"]

# the series rlc of the case decks
INDUCTANCE = 1e-6
CAPACITANCE = 12.5e-12

traces = None


def setUpModule():
    """Run the case decks once; their traces are written into a scratch folder, never into the tree."""
    global traces
    traces = tempfile.TemporaryDirectory()
    folder = Path(traces.name)
    Path(folder, ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    for deck in DECKS:
        done = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=120)
        if done.returncode != 0 or re.search(r"(?i)error", done.stdout + done.stderr):
            raise RuntimeError(f"{deck} failed:\n{done.stdout}{done.stderr}")


def tearDownModule():
    traces.cleanup()


def trace(name):
    return Path(traces.name, name)


def run_damping(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, env=environment, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", done.stdout)}
    return done, figures


def damping_factor(resistance):
    return resistance / 2 * math.sqrt(CAPACITANCE / INDUCTANCE)


def ratio_per_cycle(resistance):
    zeta = damping_factor(resistance)
    return math.exp(2 * math.pi * zeta / math.sqrt(1 - zeta * zeta))


def ring_mhz(resistance):
    zeta = damping_factor(resistance)
    return math.sqrt(1 - zeta * zeta) / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE)) / 1e6


class KnownRing(unittest.TestCase):

    def check(self, name, resistance, zeta):
        self.assertAlmostEqual(damping_factor(resistance), zeta, delta=1e-4)
        done, figures = run_damping(trace(name))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["peak_ratio"] / ratio_per_cycle(resistance), 1, delta=0.01, msg=done.stdout)
        self.assertAlmostEqual(figures["ring_mhz"] / ring_mhz(resistance), 1, delta=0.01, msg=done.stdout)

    def test_damping_015(self):
        self.check("damping_zeta15.txt", 84.85, 0.15)

    def test_damping_005(self):
        self.check("damping_zeta05.txt", 28.28, 0.05)

    def test_final_level_is_the_shifted_one(self):
        done, _ = run_damping(trace("damping_zeta15.txt"))
        self.assertIn("final level 0.600000 V", done.stdout)

    def test_reads_the_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(trace("damping_zeta15.txt"), Path(folder, "damping_n2.txt"))
            done, figures = run_damping(folder=folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["peak_ratio"] / ratio_per_cycle(84.85), 1, delta=0.01)


class UnequalRatios(unittest.TestCase):

    def test_least_in_the_first_cycle(self):
        done, figures = run_damping(trace("damping_light_first.txt"))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["peak_ratio"] / ratio_per_cycle(28.28), 1, delta=0.01)
        self.assertIn("least ratio from swing 1", done.stdout)

    def test_least_after_the_first_cycle(self):
        done, figures = run_damping(trace("damping_heavy_first.txt"))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["peak_ratio"] / ratio_per_cycle(28.28), 1, delta=0.01)
        self.assertNotIn("least ratio from swing 1", done.stdout)


class ShortRing(unittest.TestCase):

    def test_ring_gone_within_a_cycle_gives_a_bound(self):
        # at a damping factor of 0.7 the second swing clears the 1% floor and the third does not, so the
        # figure is the first swing over the floor
        done, figures = run_damping(trace("damping_zeta70.txt"))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["peak_ratio"], 100, delta=0.01)
        self.assertIn("a bound", done.stdout)


class Refused(unittest.TestCase):

    def assertFails(self, done, figures, message):
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(figures, {})
        self.assertEqual(len(done.stderr.strip().splitlines()), 1, done.stderr)
        self.assertIn(message, done.stderr)

    def test_overdamped_is_no_ring(self):
        self.assertFails(*run_damping(trace("damping_zeta200.txt")), "no ring")

    def test_truncated(self):
        self.assertFails(*run_damping(trace("damping_truncated.txt")), "truncated")

    def test_garbled_line(self):
        lines = trace("damping_zeta15.txt").read_text().splitlines(keepends=True)
        lines[299] = lines[299].replace("e", "x", 1)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "damping_n2.txt")
            path.write_text("".join(lines))
            self.assertFails(*run_damping(path), "line 300")

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertFails(*run_damping(folder=folder), "missing")


if __name__ == "__main__":
    unittest.main()
