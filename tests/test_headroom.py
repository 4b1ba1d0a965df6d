import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "headroom.py"
DECK = CASES / "headroom_known.sp"


def run_headroom(log, deck=DECK):
    done = subprocess.run([sys.executable, str(SCRIPT), str(log), str(deck)], capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", done.stdout)}
    return done, figures


def blocks(text):
    """Head, device blocks and tail of a saved show table."""
    head, rest = text.split("headroom table begin\n")
    body, tail = rest.split("headroom table end\n")
    parts = re.split(r"(?m)^(?=m\.)", body)
    return head + "headroom table begin\n", [part for part in parts if part], "headroom table end\n" + tail


class Headroom(unittest.TestCase):

    def rewrite(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name, "run.log")
        path.write_text(text)
        return path

    def test_known_margins(self):
        done, figures = run_headroom(CASES / "headroom_known.log")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["margin_core_m3_mv"], 69.02, delta=0.01)
        self.assertAlmostEqual(figures["margin_core_m8b_mv"], 305.03, delta=0.01)
        self.assertAlmostEqual(figures["margin_output_m14_mv"], -11.90, delta=0.01)
        self.assertAlmostEqual(figures["min_margin_mv"], -11.90, delta=0.01)
        self.assertIn("worst device: output_m14", done.stdout)

    def test_switches_and_logic_are_listed_not_judged(self):
        done, figures = run_headroom(CASES / "headroom_known.log")
        self.assertNotIn("margin_output_md1_mv", figures)
        self.assertNotIn("margin_decode_mn10_mv", figures)
        self.assertRegex(done.stdout, r"not judged: output_md1, power-down")
        self.assertRegex(done.stdout, r"not judged: decode_mn10, static CMOS logic")

    def test_worst_in_either_order(self):
        head, devices, tail = blocks((CASES / "headroom_known.log").read_text())
        for order in (devices, devices[::-1]):
            done, figures = run_headroom(self.rewrite(head + "".join(order) + tail))
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertAlmostEqual(figures["min_margin_mv"], -11.90, delta=0.01)

    def test_garbled_line_fails(self):
        done, figures = run_headroom(CASES / "headroom_garbled.log")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(figures, {})
        self.assertIn("line 25", done.stderr)

    def test_missing_device_fails(self):
        head, devices, tail = blocks((CASES / "headroom_known.log").read_text())
        kept = [block for block in devices if ".xcore.xm3." not in block]
        self.assertEqual(len(kept), len(devices) - 1)
        done, figures = run_headroom(self.rewrite(head + "".join(kept) + tail))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(figures, {})
        self.assertIn("xdut.xamp.xcore.xm3", done.stderr)

    def test_missing_table_fails(self):
        text = (CASES / "headroom_known.log").read_text()
        done, figures = run_headroom(self.rewrite(text.split("headroom table begin")[0]))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
