import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "cycles.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run_cycles(*arguments, window=("10n", "532n"), folder=CASES, vdd="1.8", environment=None):
    command = [sys.executable, SCRIPT, "--from", window[0], "--to", window[1]]
    if folder is not None:
        command += ["--dir", folder]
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


# KNOWN ANSWERS
# cycles_known: 0 to 1.8 V, 12 ns period, rising at 6 + 12k ns, falling at 12k ns.
# Between 10 ns and 532 ns it holds 43 rising and 44 falling edges, 87 in all.
class KnownAnswer(unittest.TestCase):
    def test_rising_edges(self):
        result = run_cycles("idle=cycles_known")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result), [("idle", 43), ("count_cycles_known", 43)])

    def test_not_both_edges(self):
        result = run_cycles("idle=cycles_known")
        self.assertNotEqual(dict(figures(result))["idle"], 87)

    def test_not_falling_edges(self):
        result = run_cycles("idle=cycles_known")
        self.assertNotEqual(dict(figures(result))["idle"], 44)

    def test_window_bounds(self):
        # rising edges at 18 ns and 30 ns: the window (18n, 30n] takes the second only
        result = run_cycles("one=cycles_known", window=("18n", "30n"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(dict(figures(result))["one"], 1)

    def test_frozen_edge(self):
        # one edge stalls at VDD/2 and crosses it five times, one high level wobbles across 80 %
        result = run_cycles("idle=cycles_frozen")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(dict(figures(result))["idle"], 43)

    def test_environment(self):
        result = run_cycles("idle=cycles_known", folder=None, vdd=None, environment={
            "SIGNOFF_DIR": CASES, "SIGNOFF_VDD": "1.8"})
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn(("idle", 43), figures(result))


# DIFFERENCES
# cycles_fast has a 10 ns period, rising at 5 + 10k ns: 52 edges in the window.
class Differences(unittest.TestCase):
    def test_both_orders(self):
        for order in (("cycles_fast", "cycles_known"), ("cycles_known", "cycles_fast")):
            first, second = order
            result = run_cycles(f"step={first}-{second}", f"step={second}-{first}")
            self.assertEqual(result.returncode, 0, result.stderr)
            sign = 1 if first == "cycles_fast" else -1
            self.assertEqual(figures(result)[:2], [("step", 9 * sign), ("step", -9 * sign)])

    def test_absolute(self):
        result = run_cycles("up=abs(cycles_fast-cycles_known)", "down=abs(cycles_known-cycles_fast)")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = dict(figures(result))
        self.assertEqual((values["up"], values["down"]), (9, 9))


# FAILURES
class Failures(unittest.TestCase):
    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(message, result.stderr)

    def test_runt(self):
        self.assertFails(run_cycles("idle=cycles_runt"), "runt")

    def test_runt_low(self):
        self.assertFails(run_cycles("idle=cycles_dip"), "runt")

    def test_runt_outside_window(self):
        # the runt of cycles_runt is at 186 ns
        result = run_cycles("idle=cycles_runt", window=("200n", "532n"))
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_missing(self):
        self.assertFails(run_cycles("idle=cycles_none"), "cycles_none.txt")

    def test_missing_among_good(self):
        self.assertFails(run_cycles("idle=cycles_known", "drop=cycles_known-cycles_none"),
                         "cycles_none.txt")

    def test_empty(self):
        self.assertFails(run_cycles("idle=cycles_empty"), "empty")

    def test_garbled(self):
        self.assertFails(run_cycles("idle=cycles_garbled"), "line 41")

    def test_truncated(self):
        self.assertFails(run_cycles("idle=cycles_truncated"), "truncated")

    def test_window_not_covered(self):
        self.assertFails(run_cycles("idle=cycles_short"), "not the window")

    def test_no_supply(self):
        self.assertFails(run_cycles("idle=cycles_known", vdd=None), "SIGNOFF_VDD")

    def test_no_folder(self):
        self.assertFails(run_cycles("idle=cycles_known", folder=None), "SIGNOFF_DIR")

    def test_bad_expression(self):
        self.assertFails(run_cycles("idle=cycles_known+cycles_fast"), "cannot parse")

    def test_bad_time(self):
        self.assertFails(run_cycles("idle=cycles_known", window=("10x", "532n")), "10x")

    def test_no_figure(self):
        self.assertFails(run_cycles(), "no figure")


if __name__ == "__main__":
    unittest.main()
