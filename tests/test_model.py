import datetime
import importlib.util
import json
import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "tests" / "model"
sys.path.insert(0, str(ROOT / "scripts"))
import model_sim  # noqa: E402
import model_sweep  # noqa: E402

# fold pole, pair and both zeros far above the crossing, so that |T| = 1 at A0 FP1_HZ
ONE_POLE = {"a0": 1e6, "fp1_hz": 3.0, "ff_hz": 1e9, "fn_hz": 1e9, "zeta": 0.8, "fz1_hz": 1e9, "fz2_hz": 1e9}

# the settle testbench's 10 ns ramp of IN delays a one-pole response by half of it
RAMP_DELAY_US = 0.005

# planted: the pair in the right half plane, and a pair at 0 Hz that divides by zero
UNSTABLE_PAIR = {"zeta": -0.5}
ZERO_PAIR = {"fn_hz": 0.0}


def analog_crossing(a0, fp1_hz, ff_hz, fn_hz, zeta, fz1_hz, fz2_hz):
    """Frequency where the continuous-time |T| falls through 1, by bisection on a log scale."""
    def magnitude(frequency):
        s = 2j * math.pi * frequency
        natural = 2 * math.pi * fn_hz
        value = (a0 * (1 + s / (2 * math.pi * fz1_hz)) * (1 + s / (2 * math.pi * fz2_hz))
                 / ((1 + s / (2 * math.pi * fp1_hz)) * (1 + s / (2 * math.pi * ff_hz))
                    * (1 + 2 * zeta * s / natural + (s / natural) ** 2)))
        return abs(value)

    low, high = 1e5, 1e8
    for _ in range(60):
        middle = math.sqrt(low * high)
        if magnitude(middle) > 1:
            low = middle
        else:
            high = middle
    return low


def load_standin():
    spec = importlib.util.spec_from_file_location("model_parameters_standin", CASES / "model_parameters_standin.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.model_parameters


class SelfCheck(unittest.TestCase):

    def test_passes(self):
        for simulator in model_sim.SIMULATORS:
            with self.subTest(simulator=simulator):
                figures = model_sim.simulate("riba_tb", {}, simulator, BUILD)
                self.assertLess(figures["worst_error_mv"], 0.5)

    def test_unstable_pair_fails(self):
        # held within the supply, an unstable loop swings between the rails and never settles
        for simulator in model_sim.SIMULATORS:
            with self.subTest(simulator=simulator):
                with self.assertRaisesRegex(model_sim.ModelError, "supply ramp: OUT .* expected"):
                    model_sim.simulate("riba_tb", UNSTABLE_PAIR, simulator, BUILD)

    def test_planted_bugs_fail(self):
        for patch, message in (("model_release_ignored.patch", "before the release"),
                               ("model_supply_unclamped.patch", "outside the supply")):
            with self.subTest(patch=patch), tempfile.TemporaryDirectory() as folder:
                shutil.copytree(ROOT / "model", Path(folder) / "model")
                subprocess.run(["git", "apply", str(CASES / patch)], cwd=folder, check=True)
                original = model_sim.MODEL
                model_sim.MODEL = Path(folder) / "model"
                try:
                    with self.assertRaisesRegex(model_sim.ModelError, message):
                        model_sim.simulate("riba_tb", {}, "icarus", BUILD)
                finally:
                    model_sim.MODEL = original

    def test_not_a_number_fails(self):
        with self.assertRaisesRegex(model_sim.ModelError, r"OUT is not finite or beyond .*nan"):
            model_sim.simulate("riba_tb", ZERO_PAIR, "icarus", BUILD)


class UnityGain(unittest.TestCase):

    def test_one_pole(self):
        found = {simulator: model_sim.simulate("ugf_tb", ONE_POLE, simulator, BUILD)["ugf_hz"]
                 for simulator in model_sim.SIMULATORS}
        for simulator, ugf in found.items():
            self.assertAlmostEqual(ugf / (ONE_POLE["a0"] * ONE_POLE["fp1_hz"]), 1.0, delta=0.01, msg=simulator)
        self.assertEqual(f"{found['icarus']:.6e}", f"{found['verilator']:.6e}")

    def test_real_pair_and_zeros(self):
        # zeta above 1 gives two real poles, at 5.4 and 75 MHz, beside the fold pole at 30 MHz
        parameters = {"a0": 1e6, "fp1_hz": 3.0, "ff_hz": 30e6, "fn_hz": 20e6, "zeta": 2.0, "fz1_hz": 50e6,
                      "fz2_hz": 1e6}
        ugf = model_sim.simulate("ugf_tb", parameters, "icarus", BUILD)["ugf_hz"]
        self.assertAlmostEqual(ugf / analog_crossing(**parameters), 1.0, delta=0.01)


class Settling(unittest.TestCase):

    def test_one_pole_without_slew(self):
        # closed loop at G = 1 is one pole at A0 FP1_HZ, settling to 1% in ln(100) time constants
        parameters = ONE_POLE | {"slew_up_v_per_us": 1e3, "slew_down_v_per_us": 1e3, "gain_code": 0}
        figures = model_sim.simulate("settle_tb", parameters, "icarus", BUILD)
        expected = math.log(100) / (2 * math.pi * ONE_POLE["a0"] * ONE_POLE["fp1_hz"]) * 1e6 + RAMP_DELAY_US
        self.assertAlmostEqual(figures["settle_up_us"] / expected, 1.0, delta=0.02)
        self.assertAlmostEqual(figures["settle_down_us"] / expected, 1.0, delta=0.02)

    def test_slew_limited(self):
        # the error e of one pole through the pair's tanh falls as de/dt = -S tanh(e / (S tau)), so
        # S tau ln sinh(e / (S tau)) falls at the rate S
        parameters = ONE_POLE | {"slew_up_v_per_us": 2.0, "slew_down_v_per_us": 0.5, "gain_code": 0}
        figures = model_sim.simulate("settle_tb", parameters, "icarus", BUILD)
        tau_us = 1e6 / (2 * math.pi * ONE_POLE["a0"] * ONE_POLE["fp1_hz"])
        for name, slew in (("settle_up_us", 2.0), ("settle_down_us", 0.5)):
            knee = slew * tau_us
            expected = tau_us * math.log(math.sinh(0.4 / knee) / math.sinh(0.004 / knee)) + RAMP_DELAY_US
            self.assertAlmostEqual(figures[name] / expected, 1.0, delta=0.02, msg=name)


class Runner(unittest.TestCase):

    def test_unknown_parameter(self):
        with self.assertRaisesRegex(model_sim.ModelError, "no parameter GAIN_CODE"):
            model_sim.simulate("riba_tb", {"gain_code": 1}, "icarus", BUILD)

    def test_non_finite_parameter(self):
        with self.assertRaisesRegex(model_sim.ModelError, "not finite"):
            model_sim.simulate("riba_tb", {"a0": float("nan")}, "icarus", BUILD)


class Sweep(unittest.TestCase):

    def test_missing_values_name_the_command(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(model_sweep.SweepError, "make model-values"):
                model_sweep.read_values(["tt"], Path(folder))

    def test_page(self):
        values = {"tt": json.loads((CASES / "model_values.json").read_text())}
        results = model_sweep.sweep(values, load_standin(), BUILD, codes=(3,), loads_pf=(100, 500))
        for point in (("tt", 3, 100), ("tt", 3, 500)):
            self.assertTrue(all(0 < figure < 3.5 for figure in results[point]), msg=results)

        # the pair falls with the load, so 500 pF rings longer
        self.assertNotEqual(results["tt", 3, 100], results["tt", 3, 500])
        up, down = results["tt", 3, 500]
        comparisons = model_sweep.compare_with_transistors(results, "tt", 3, 500, up * 1.05, down * 1.2)
        self.assertEqual([row[4] for row in comparisons], [f"{100 * (1 / 1.05 - 1):+.1f}", f"{100 * (1 / 1.2 - 1):+.1f}"])
        self.assertEqual([row[5] for row in comparisons], ["yes", "no"])
        with tempfile.TemporaryDirectory() as folder:
            page = Path(folder) / "model_sweep.rst"
            model_sweep.write_page(results, comparisons, "0000000", datetime.date.today().isoformat(), page, picture=False)
            text = page.read_text()
        self.assertTrue(text.startswith(".. generated by scripts/model_sweep.py on commit 0000000"))
        self.assertIn(f"     - {results['tt', 3, 500][0]:.3f}", text)


if __name__ == "__main__":
    unittest.main()
