import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "counts.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run_counts(*arguments, log="counts_330.log", vdd="1.8", environment=None):
    command = [sys.executable, SCRIPT]
    if log is not None:
        command += ["--log", os.path.join(CASES, log)]
    if vdd is not None:
        command += ["--vdd", vdd]
    command += list(arguments)
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment or {})
    return subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)


def figures(result):
    values = []
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values.append((name, int(value)))
    return values


class KnownAnswer(unittest.TestCase):
    def test_count_330(self):
        result = run_counts("idle=idle")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result), [("idle", 330), ("count_idle", 330)])

    def test_environment(self):
        result = run_counts("idle=idle", log=None, vdd=None, environment={
            "SIGNOFF_DIR": os.path.join(CASES, "counts_env"), "SIGNOFF_VDD": "1.8"})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn(("idle", 330), figures(result))

    def test_repeated_name(self):
        result = run_counts("step=high-low", "step=low-high", log="counts_pair.log")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result)[:2], [("step", 30), ("step", -30)])


class Differences(unittest.TestCase):
    def test_signs(self):
        result = run_counts("forward=high-low", "backward=low-high", "forward_abs=abs(high-low)",
                            "backward_abs=abs(low-high)", log="counts_pair.log")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(dict(figures(result)), {
            "forward": 30, "backward": -30, "forward_abs": 30, "backward_abs": 30,
            "count_high": 330, "count_low": 300})


class BitWeights(unittest.TestCase):
    def test_each_bit(self):
        windows = [f"bit{bit}" for bit in range(10)] + ["ones", "zeros"]
        result = run_counts(*[f"{window}={window}" for window in windows], log="counts_weights.log")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = dict(figures(result))
        for bit in range(10):
            self.assertEqual(values[f"bit{bit}"], 1023 - (1 << bit), f"bit {bit}")
        self.assertEqual(values["ones"], 0)
        self.assertEqual(values["zeros"], 1023)


class Failures(unittest.TestCase):
    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(message, result.stderr)

    def test_missing_window(self):
        self.assertFails(run_counts("idle=idle", "drop=idle-s100"), "s100")

    def test_missing_bit(self):
        self.assertFails(run_counts("idle=idle", log="counts_missing_bit.log"), "idle_q7")

    def test_failed_bit(self):
        self.assertFails(run_counts("idle=idle", log="counts_failed_bit.log"), "not a number")

    def test_failed_measure_line(self):
        self.assertFails(run_counts("idle=idle", log="counts_failed_meas.log"), "idle_q3")

    def test_mid_rail_bit(self):
        self.assertFails(run_counts("idle=idle", log="counts_midrail.log"), "rail")

    def test_supply_mismatch(self):
        self.assertFails(run_counts("idle=idle", vdd="3.3"), "rail")

    def test_conflicting_bit(self):
        self.assertFails(run_counts("idle=idle", log="counts_conflict.log"), "twice")

    def test_garbled_expressions(self):
        for argument in ("idle", "x=idle+idle", "x=abs(idle)", "x=idle-", "x=", "x=abs(idle-idle",
                         "1x=idle", "x=idle-idle-idle"):
            with self.subTest(argument=argument):
                self.assertFails(run_counts(argument), "cannot parse")

    def test_no_readout(self):
        self.assertFails(run_counts("idle=idle", log="counts_empty.log"), "no count read-out")

    def test_no_log(self):
        self.assertFails(run_counts("idle=idle", log="counts_absent.log"), "cannot read log")

    def test_no_log_directory(self):
        self.assertFails(run_counts("idle=idle", log=None), "no log")

    def test_no_supply(self):
        self.assertFails(run_counts("idle=idle", vdd=None), "no supply")


if __name__ == "__main__":
    unittest.main()
