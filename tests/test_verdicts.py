import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "verdicts.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run(case, lb="0.2n", vdd="1.8", extra=(), scale=None, slew_only=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    arguments = [sys.executable, SCRIPT, "--log", os.path.join(CASES, f"verdicts_{case}.log")]
    if lb is not None:
        arguments += ["--lb", lb]
    if scale is not None:
        arguments += ["--slew-scale", scale]
    if slew_only is not None:
        arguments += ["--slew-only", slew_only]
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    completed = subprocess.run(arguments + list(extra), capture_output=True, text=True,
                               env=environment, check=False)
    return completed


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            values[name.strip()] = int(value)
    return values


class KnownRuns(unittest.TestCase):

    def test_pass_at_short_inductance(self):
        completed = run("pass_short", lb="0.2n")
        self.assertEqual(completed.returncode, 0, completed.stderr)
        self.assertEqual(figures(completed.stdout),
                         {"idle": 331, "slew": 262, "ground": 330, "invalid": 0, "fail_slew": 0,
                          "fail_ground": 0, "correct": 1})

    def test_pass_at_long_inductance(self):
        completed = run("pass_long", lb="1n")
        self.assertEqual(completed.returncode, 0, completed.stderr)
        self.assertEqual(figures(completed.stdout)["correct"], 1)

    def test_inductance_spellings(self):
        for spelling in ("1n", "1.0n", "1e-9", "1nH"):
            with self.subTest(spelling=spelling):
                self.assertEqual(figures(run("pass_long", lb=spelling).stdout)["correct"], 1)

    def test_environment_inductance(self):
        environment = dict(os.environ, SIGNOFF_VDD="1.8", SIGNOFF_LB="1n")
        completed = subprocess.run(
            [sys.executable, SCRIPT, "--log", os.path.join(CASES, "verdicts_pass_long.log")],
            capture_output=True, text=True, env=environment, check=False)
        self.assertEqual(figures(completed.stdout)["correct"], 1)

    def test_known_fail(self):
        # A run that flags no bounce on 1 nH has missed it.
        completed = run("pass_short", lb="1n")
        self.assertEqual(completed.returncode, 0)
        self.assertEqual(figures(completed.stdout)["correct"], 0)
        self.assertIn("fail_ground is 0, expected 1", completed.stdout)


class FlippedVerdicts(unittest.TestCase):

    def test_each_verdict_flipped(self):
        cases = [
            ("flip_invalid", "0.2n", "invalid is 1"),
            ("flip_slew", "0.2n", "fail_slew is 1"),
            ("pass_long", "0.2n", "fail_ground is 1"),
            ("pass_short", "1n", "fail_ground is 0"),
        ]
        for case, lb, reason in cases:
            with self.subTest(case=case, lb=lb):
                completed = run(case, lb=lb)
                self.assertEqual(completed.returncode, 0, completed.stderr)
                self.assertEqual(figures(completed.stdout)["correct"], 0)
                self.assertIn(reason, completed.stdout)


class SlowEdge(unittest.TestCase):

    def test_slow_edge_flagged(self):
        completed = run("slow_edge", lb="0.2n", scale="0.9")
        self.assertEqual(completed.returncode, 0, completed.stderr)
        self.assertEqual(figures(completed.stdout)["correct"], 1)

    def test_slow_edge_needs_nominal_range(self):
        # A fail_slew raised under the wide range proves nothing about the nominal part's range.
        completed = run("flip_slew", lb="0.2n", scale="0.9")
        self.assertEqual(figures(completed.stdout)["correct"], 0)
        self.assertIn("nominal_range is 0, expected 1", completed.stdout)

    def test_slow_edge_missed(self):
        completed = run("pass_short", lb="0.2n", scale="0.9")
        self.assertEqual(figures(completed.stdout)["correct"], 0)
        self.assertIn("fail_slew is 0, expected 1", completed.stdout)

    def test_nominal_edge_default(self):
        # Without a scale the nominal part is expected, so a raised fail_slew is a miss.
        self.assertEqual(figures(run("flip_slew", lb="0.2n").stdout)["correct"], 0)
        self.assertEqual(figures(run("flip_slew", lb="0.2n", scale="1.0").stdout)["correct"], 0)

    def test_environment_scale(self):
        environment = dict(os.environ, SIGNOFF_VDD="1.8", SIGNOFF_LB="0.2n", SIGNOFF_SLEW_SCALE="0.9")
        completed = subprocess.run(
            [sys.executable, SCRIPT, "--log", os.path.join(CASES, "verdicts_slow_edge.log")],
            capture_output=True, text=True, env=environment, check=False)
        self.assertEqual(figures(completed.stdout)["correct"], 1)

    def test_no_expectation_refused(self):
        for lb, scale in (("0.2n", "0.8"), ("1n", "1.1"), ("0.2n", "slow")):
            with self.subTest(lb=lb, scale=scale):
                completed = run("flip_slew", lb=lb, scale=scale)
                self.assertNotEqual(completed.returncode, 0)
                self.assertNotIn("correct = 1", completed.stdout)


    def test_slow_edge_on_long_inductance(self):
        # On 1.0 nH the slower edge must raise both fails.
        completed = run("slow_edge", lb="1n", scale="0.9")
        self.assertEqual(completed.returncode, 0, completed.stderr)
        self.assertEqual(figures(completed.stdout)["correct"], 0)
        self.assertIn("fail_ground is 0, expected 1", completed.stdout)


class SlewOnly(unittest.TestCase):

    def test_slow_edge_without_ground_window(self):
        completed = run("slow_edge_slew_only", scale="0.9", slew_only="1")
        self.assertEqual(completed.returncode, 0, completed.stderr)
        values = figures(completed.stdout)
        self.assertEqual(values["correct"], 1)
        self.assertEqual((values["ground"], values["fail_ground"]), (0, 0))

    def test_environment_flag(self):
        environment = dict(os.environ, SIGNOFF_VDD="1.8", SIGNOFF_LB="0.2n", SIGNOFF_SLEW_SCALE="0.9",
                           SIGNOFF_SLEW_ONLY="1")
        completed = subprocess.run(
            [sys.executable, SCRIPT, "--log", os.path.join(CASES, "verdicts_slow_edge_slew_only.log")],
            capture_output=True, text=True, env=environment, check=False)
        self.assertEqual(figures(completed.stdout)["correct"], 1)

    def test_setting_not_reached(self):
        # Either way round, a sequencer that ran other windows than asked is a miss.
        completed = run("slow_edge_slew_only", scale="0.9", slew_only="0")
        self.assertEqual(figures(completed.stdout)["correct"], 0)
        self.assertIn("slew_only is 1, expected 0", completed.stdout)
        completed = run("slow_edge", scale="0.9", slew_only="1")
        self.assertEqual(figures(completed.stdout)["correct"], 0)
        self.assertIn("slew_only is 0, expected 1", completed.stdout)

    def test_ground_count_without_window(self):
        completed = run("slew_only_ground_count", scale="0.9", slew_only="1")
        self.assertEqual(figures(completed.stdout)["correct"], 0)
        self.assertIn("ground count 12 without the ground window", completed.stdout)

    def test_garbled_flag(self):
        completed = run("slow_edge_slew_only", scale="0.9", slew_only="yes")
        self.assertNotEqual(completed.returncode, 0)
        self.assertNotIn("correct = 1", completed.stdout)


class Counts(unittest.TestCase):

    def test_count_mismatch(self):
        completed = run("count_mismatch")
        self.assertEqual(figures(completed.stdout)["correct"], 0)
        self.assertIn("slew count 262 captured, bits read 263", completed.stdout)

    def test_idle_out_of_range(self):
        completed = run("idle_low")
        self.assertEqual(figures(completed.stdout)["correct"], 0)
        self.assertIn("idle count 100 outside", completed.stdout)

    def test_bits_missing(self):
        completed = run("bits_missing")
        self.assertEqual(figures(completed.stdout)["correct"], 0)
        self.assertIn("ground bits missing", completed.stdout)

    def test_threshold_follows_vdd(self):
        # Ones printed near 1.8 V read as zeros against a 4 V supply.
        completed = run("pass_short", vdd="4.0")
        self.assertEqual(figures(completed.stdout)["correct"], 0)


class BadInput(unittest.TestCase):

    def assertRefused(self, completed):
        self.assertNotEqual(completed.returncode, 0)
        self.assertNotIn("correct = 1", completed.stdout)

    def test_no_result_line(self):
        self.assertRefused(run("no_result"))

    def test_garbled_result_line(self):
        self.assertRefused(run("garbled"))

    def test_missing_log(self):
        self.assertRefused(run("does_not_exist"))

    def test_unknown_inductance(self):
        self.assertRefused(run("pass_short", lb="0.5n"))
        self.assertRefused(run("pass_short", lb="short"))

    def test_missing_vdd(self):
        self.assertRefused(run("pass_short", vdd=None))

    def test_no_log_given(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment["SIGNOFF_VDD"] = "1.8"
        completed = subprocess.run([sys.executable, SCRIPT, "--lb", "0.2n"], capture_output=True,
                                   text=True, env=environment, check=False)
        self.assertRefused(completed)


if __name__ == "__main__":
    unittest.main()
