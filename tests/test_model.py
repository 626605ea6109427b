import os
import unittest

from common import CASES, figures, run_script


def run_model(*arguments, environment=None):
    return run_script("model.py", list(arguments), environment)


def fit(case, v_trip="0.7"):
    return run_model("fit", "--dir", os.path.join(CASES, case), "--burst-edges", "4", "--vdd", "1.8",
                     "--vddb", "1.8", "--v-trip", v_trip)


def compare(model, transistor):
    return run_model("compare", "--model", str(model), "--transistor", str(transistor))


# KNOWN ANSWERS
# model_known: a clock at 400 MHz whose phase stops at the middle of every pad edge. The pad
# edges come in six bursts of four, 1.15 ns apart, every 25 ns from 35 ns; their 10 to 90 %
# times are 0.60, 0.50 and 0.42 ns at the slow, nominal and fast loads, and each stops the
# clock for 0.1 ns + 0.6 times its travel. Four ground pulses, every 32.5 ns from 35 ns, stop it
# for 9 ns each; a 0.9 V pulse spends 0.17222 ns above a trip of 0.7 V.
class KnownAnswer(unittest.TestCase):
    def test_fit(self):
        result = fit("model_known")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertAlmostEqual(values["f0_mhz"], 400.0, delta=0.01)
        self.assertAlmostEqual(values["t_fixed_ns"], 0.1, delta=0.002)
        self.assertAlmostEqual(values["k_travel"], 0.6, delta=0.005)
        self.assertAlmostEqual(values["t_ground_ns"], 9.0 - 0.17222, delta=0.003)

    def test_loss_per_edge_not_per_burst(self):
        values = figures(fit("model_known"))
        self.assertNotAlmostEqual(values["k_travel"], 4 * 0.6, delta=0.5)
        self.assertNotAlmostEqual(values["t_fixed_ns"], 4 * 0.1, delta=0.1)

    def test_trip_moves_ground_freeze(self):
        # a trip of 0.5 V leaves 0.2 + 0.05 (1 - 1/0.9) ns above it
        values = figures(fit("model_known", v_trip="0.5"))
        self.assertAlmostEqual(values["t_ground_ns"], 9.0 - 0.19444, delta=0.003)

    def test_error_ratio(self):
        result = compare(126, 123)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result)["error_ratio"], 3 / 3.69, delta=1e-4)

    def test_two_count_floor(self):
        # 3 % of 40 is 1.2 counts, below the floor of 2
        self.assertAlmostEqual(figures(compare(41, 40))["error_ratio"], 0.5, delta=1e-4)


# FACTOR OF TWO
class FactorOfTwo(unittest.TestCase):
    def test_double_count_fails(self):
        self.assertGreater(figures(compare(246, 123))["error_ratio"], 1)

    def test_half_count_fails(self):
        self.assertGreater(figures(compare(62, 123))["error_ratio"], 1)


# SIGNS
# model_falling: as model_known, but each edge stops the clock for 0.7 ns - 0.6 times its
# travel. model_swapped: model_known with the slow and fast loads' waveforms exchanged.
class Signs(unittest.TestCase):
    def test_falling_slope_kept(self):
        values = figures(fit("model_falling"))
        self.assertAlmostEqual(values["k_travel"], -0.6, delta=0.005)
        self.assertAlmostEqual(values["t_fixed_ns"], 0.7, delta=0.002)

    def test_slope_follows_travel_not_file_order(self):
        values = figures(fit("model_swapped"))
        self.assertAlmostEqual(values["k_travel"], 0.6, delta=0.005)

    def test_model_above_and_below_alike(self):
        above = figures(compare(126, 123))["error_ratio"]
        below = figures(compare(120, 123))["error_ratio"]
        self.assertAlmostEqual(above, below, delta=1e-9)


# BAD INPUT
# model_missing: model_known without its ground run. model_garbled: a free-ring clock with an
# unreadable sample. model_short_burst: a slow-load pad with one edge of its third burst left out.
class BadInput(unittest.TestCase):
    def assert_fails(self, result, words):
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(words, result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_waveform(self):
        self.assert_fails(fit("model_missing"), "ground_clk.txt")

    def test_garbled_waveform(self):
        self.assert_fails(fit("model_garbled"), "is not a time and a voltage")

    def test_missing_pad_edge(self):
        self.assert_fails(fit("model_short_burst"), "not 6 bursts of 4")

    def test_no_folder(self):
        self.assert_fails(fit("model_absent"), "cannot read")

    def test_no_transistor_count(self):
        self.assert_fails(compare(120, 0), "nothing to compare against")

    def test_bench_outside_signoff(self):
        self.assert_fails(run_model("bench", "--vdd", "1.8"), "SIGNOFF_DIR")

    def test_garbled_argument(self):
        result = run_model("compare", "--model", "12x", "--transistor", "123")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
