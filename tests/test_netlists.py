import unittest
from pathlib import Path

from netlist_rules import problems

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


class NetlistRules(unittest.TestCase):

    def test_circuits_follow_the_rules(self):
        files = sorted((ROOT / "circuits").glob("*.spice"))
        self.assertGreaterEqual(len(files), 8)
        for path in files:
            self.assertEqual(problems(path), [], path.name)

    def test_inner_bench_carries_the_joins_of_riba_amp(self):
        # the inner bench wires the leaves itself, so it must load n1 and n2 as riba_amp does
        def joins(path, ground):
            found = {}
            for line in path.read_text().splitlines():
                words = line.split()
                if len(words) == 4 and words[0].upper().startswith("CJ"):
                    self.assertEqual(words[2], ground, line)
                    found[words[1]] = words[3]
            return found

        amp = joins(ROOT / "circuits" / "riba_amp.spice", "VSS")
        self.assertEqual(sorted(amp), ["N1", "N2"])
        self.assertEqual(joins(ROOT / "bench" / "inner.sp", "0"), amp)

    def test_missing_junctions_are_found(self):
        found = problems(CASES / "netlist_missing_junctions.spice")
        self.assertEqual(len(found), 1)
        self.assertIn("XM2 has no ad, as, pd, ps", found[0])

    def test_multiplied_subcircuit_is_found(self):
        found = problems(CASES / "netlist_multiplied.spice")
        self.assertEqual(len(found), 1)
        self.assertIn("m=", found[0])

    def test_empty_file_fails(self):
        empty = CASES / "netlist_empty.spice"
        self.assertTrue(problems(empty))


if __name__ == "__main__":
    unittest.main()
