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

    def test_every_deck_of_the_amplifier_carries_the_joins(self):
        # riba_amp holds no wire loads (netgen refuses ideal elements in what LVS reads), so each
        # deck that builds the amplifier hangs the two of bench/joins.inc on its own path to n1, n2
        def path_to_amplifier(text):
            for line in text.splitlines():
                words = line.split()
                if words and words[0].upper().startswith("X"):
                    if words[-1] == "riba":
                        return f"{words[0]}.xamp."
                    if words[-1] == "riba_amp":
                        return f"{words[0]}."
                    if words[-1] == "riba_core":
                        return ""
            return None

        self.assertIn(".param cjn1=10f cjn2=8f", (ROOT / "bench" / "joins.inc").read_text())
        amp = (ROOT / "circuits" / "riba_amp.spice").read_text()
        self.assertFalse([line for line in amp.splitlines() if line[:1].upper() == "C"])
        checked = []
        for deck in sorted((ROOT / "bench").glob("*.*")):
            text = deck.read_text()
            path = path_to_amplifier(text)
            if path is None:
                continue
            lines = [line.strip().lower() for line in text.splitlines()]
            self.assertIn(".include joins.inc", lines, deck.name)
            for node in ("n1", "n2"):
                self.assertIn(f"cj{node} {path.lower()}{node} 0 {{cj{node}}}", lines, deck.name)
            checked.append(deck.name)
        self.assertEqual(checked, ["dut.inc", "inner.sp", "loop.sp", "pole_zero_op.sp"])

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
