import math
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"


def run_ngspice(deck):
    """Run a case deck in batch and return its printed figures and log."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\n")
        done = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=CASES, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": folder}, timeout=120)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log)}
    return figures, log


def printed(log, name):
    """Every value printed under a name, in order."""
    return [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)\s*$", log)]


def band_pass_crossing():
    """Last fall through 0 dB, and its phase margin, of the band-pass loop in margin_band_pass.sp."""
    high = 1 / (2 * math.pi * 1e3 * 159.155e-9)
    first = 1 / (2 * math.pi * 1e6 * 1.59155e-12)
    second = 1 / (2 * math.pi * 1e3 * 5.30516e-12)

    def loop(frequency):
        s = 1j * frequency
        return 1000 * (s / high) / (1 + s / high) / ((1 + s / first) * (1 + s / second))

    low, top = 1e6, 1e9
    for _ in range(100):
        middle = math.sqrt(low * top)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            top = middle
    return low, 180 + math.degrees(math.atan2(loop(low).imag, loop(low).real))


def second_order_settling(q, f0, band):
    """Last time the unit step response of a second-order low-pass lies outside the band."""
    zeta = 1 / (2 * q)
    omega = 2 * math.pi * f0
    damped = omega * math.sqrt(1 - zeta * zeta)
    last = 0.0
    for step in range(200000):
        t = step * 1e-10
        error = math.exp(-zeta * omega * t) * (math.cos(damped * t) + zeta / math.sqrt(1 - zeta * zeta) * math.sin(damped * t))
        if abs(error) >= band:
            last = t
    return last


class LoopGain(unittest.TestCase):

    def test_known_loop(self):
        figures, log = run_ngspice("loopgain_known.sp")
        self.assertAlmostEqual(figures["dc_gain_db"], 60.0, delta=0.1, msg=log)
        self.assertAlmostEqual(figures["ugf"] / 0.99508e6, 1.0, delta=0.01)
        self.assertAlmostEqual(figures["pm_deg"], 84.37, delta=0.5)

    def test_missing_current_probe_fails(self):
        figures, log = run_ngspice("loopgain_no_probe.sp")
        self.assertNotIn("dc_gain_db", figures)
        self.assertRegex(log, r"(?i)error")


class Settling(unittest.TestCase):

    def test_first_order(self):
        figures, _ = run_ngspice("settling_rc.sp")
        self.assertAlmostEqual(figures["settle_us"], math.log(100), delta=0.02)

    def test_overshoot_counts_last_exit(self):
        figures, _ = run_ngspice("settling_overshoot.sp")
        expected = second_order_settling(2, 1e6, 0.01) * 1e6
        self.assertAlmostEqual(figures["settle_us"], expected, delta=0.03)


class Recovery(unittest.TestCase):

    def setUp(self):
        _, self.log = run_ngspice("recovery_events.sp")
        self.settle = printed(self.log, "settle_us")
        self.tail = printed(self.log, "tail_mv")

    def test_one_value_per_event(self):
        self.assertEqual(len(self.settle), 5, self.log)
        self.assertEqual(len(self.tail), 5, self.log)

    def test_rise_and_dip_back_to_the_target(self):
        self.assertAlmostEqual(self.settle[0], 0.5 * math.log(50 / 8), delta=0.005)
        self.assertAlmostEqual(self.settle[1], 0.25 * math.log(30 / 8), delta=0.005)

    def test_level_off_the_target_never_settles(self):
        self.assertAlmostEqual(self.settle[2], 4.99, delta=0.001)

    def test_lasting_cycle_reads_near_the_window_end(self):
        self.assertGreater(self.settle[3], 4.95)
        self.assertLessEqual(self.settle[3], 4.99)
        self.assertAlmostEqual(self.tail[3], 20.0, delta=0.05)

    def test_quiet_event_reads_zero(self):
        self.assertEqual(self.settle[4], 0)

    def test_tail_of_decayed_events(self):
        self.assertAlmostEqual(self.tail[0], 50 * (math.exp(-7.98) - math.exp(-9.98)), delta=0.002)
        self.assertLess(self.tail[1], 0.001)
        self.assertLess(self.tail[2], 0.001)
        self.assertLess(self.tail[4], 0.001)


class Rest(unittest.TestCase):

    def setUp(self):
        _, self.log = run_ngspice("rest_events.sp")
        self.peaks = printed(self.log, "pp_mv")

    def test_one_value_per_event(self):
        self.assertEqual(len(self.peaks), 3, self.log)

    def test_decayed_ring(self):
        ring = [0.03 * math.exp(-t * 1e-9 / 1e-6) * math.cos(2 * math.pi * 5e6 * t * 1e-9) for t in range(5000, 7001)]
        self.assertAlmostEqual(self.peaks[0], 1000 * (max(ring) - min(ring)), delta=0.005)

    def test_lasting_cycle(self):
        self.assertAlmostEqual(self.peaks[1], 56.0, delta=0.05)

    def test_blip_before_the_window_is_left_out(self):
        self.assertLess(self.peaks[2], 0.001)

    def test_run_short_of_the_window_fails(self):
        figures, log = run_ngspice("rest_short.sp")
        self.assertNotIn("pp_mv", figures)
        self.assertRegex(log, r"Error: the run ends at 6E-06 s")


class Margin(unittest.TestCase):

    def test_band_pass_takes_the_falling_crossing(self):
        figures, log = run_ngspice("margin_band_pass.sp")
        crossing, margin = band_pass_crossing()
        self.assertAlmostEqual(figures["ugf_mhz"] / (crossing / 1e6), 1.0, delta=0.01, msg=log)
        self.assertAlmostEqual(figures["pm_deg"], margin, delta=0.5)

    def test_no_crossing_fails(self):
        figures, log = run_ngspice("margin_no_crossing.sp")
        self.assertNotIn("pm_deg", figures)
        self.assertNotIn("ugf_mhz", figures)
        self.assertRegex(log, r"Error: loop gain never reaches 0 dB")


class Peak(unittest.TestCase):

    def test_overshoot_and_a_level_below_the_target(self):
        _, log = run_ngspice("peak_overshoot.sp")
        peaks = printed(log, "peak_pct")
        self.assertEqual(len(peaks), 2, log)
        zeta = 1 / (2 * 2)
        self.assertAlmostEqual(peaks[0], 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta)), delta=0.05)
        self.assertAlmostEqual(peaks[1], -5.0, delta=0.001)


class Steps(unittest.TestCase):

    def test_train_holds_the_step(self):
        figures, log = run_ngspice("steps_sine.sp")
        self.assertLessEqual(figures["coarsest"], 0.5e-9, log)
        self.assertGreater(figures["coarsest"], 0.2e-9)
        # 10.5 us at 0.5 ns is 21000 steps; one 400 MHz sine took 32742 here
        self.assertLess(figures["points"], 28000)

    def test_coarse_run_fails(self):
        figures, log = run_ngspice("steps_coarse.sp")
        self.assertNotIn("coarsest", figures)
        self.assertRegex(log, r"Error: time step of 1E-06 s")


if __name__ == "__main__":
    unittest.main()
