import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "readout.py")
CASES = os.path.join(ROOT, "tests", "cases")
FALLS = ["--run-fall", "fall1", "fall2"]


def run_readout(command, case, *arguments, vdd="1.8"):
    line = [sys.executable, SCRIPT, command, "--log", os.path.join(CASES, case, "run.log")]
    if vdd is not None:
        line += ["--vdd", vdd]
    line += list(arguments)
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run(line, capture_output=True, text=True, env=env, cwd=ROOT)


def check(case, *arguments):
    return run_readout("check", case, "--exact", "exact", *arguments)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        if line.startswith("miss:"):
            continue
        name, value = line.split(" = ")
        values[name] = float(value) if "." in value or "e" in value else int(value)
    return values


def misses(result):
    return [line for line in result.stdout.splitlines() if line.startswith("miss:")]


class KnownAnswer(unittest.TestCase):
    def test_reads_and_pins(self):
        result = check("readout_known", *FALLS)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertEqual(values["difference"], 0)
        self.assertEqual(values["spread"], 1)
        for window, count in (("exact", 7), ("fall1", 5), ("fall2", 6)):
            self.assertEqual(values[f"count_{window}"], count, window)
            self.assertEqual(values[f"pins_{window}"], count, window)
        self.assertAlmostEqual(values["moment_fall1"], 3.14687e-08)
        self.assertEqual(misses(result), [])

    def test_reversed_bit_lines(self):
        forward = figures(check("readout_known", *FALLS))
        result = check("readout_reversed", *FALLS)
        self.assertEqual(result.returncode, 0, result.stderr)
        backward = figures(result)
        for name in ("difference", "spread", "count_exact", "count_fall1", "count_fall2"):
            self.assertEqual(backward[name], forward[name], name)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        for case in ("readout_unequal", "readout_unequal_swapped"):
            for order in (["fall1", "fall2"], ["fall2", "fall1"]):
                result = check(case, "--run-fall", *order)
                self.assertEqual(result.returncode, 0, result.stderr)
                values = figures(result)
                self.assertEqual(values["difference"], 2, (case, order))
                self.assertEqual(values["spread"], 4, (case, order))
                self.assertEqual(len(misses(result)), 3, (case, order))

    def test_exact_window_counts(self):
        result = check("readout_exact_off", *FALLS)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertEqual(values["difference"], 1)
        self.assertEqual(values["spread"], 0)
        self.assertEqual(values["pins_exact"], 8)
        self.assertEqual(values["count_exact"], 7)


class Sweeps(unittest.TestCase):
    def test_trip_on_a_drop(self):
        result = run_readout("pulses", "sweep_pulses_drop", "--first", "20", "--last", "60")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertEqual(values["count_idle"], 16)
        self.assertEqual(values["shift_a040"], 2)
        self.assertEqual(values["shift_a060"], 4)
        self.assertEqual(values["trip"], 0.5)
        self.assertEqual(len(misses(result)), 1)

    def test_trip_on_a_rise(self):
        result = run_readout("pulses", "sweep_pulses_rise", "--first", "20", "--last", "60")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertEqual(values["shift_a030"], -3)
        self.assertEqual(values["shift_a060"], 10)
        self.assertEqual(values["trip"], 0.3)

    def test_trip_in_fine_steps(self):
        result = run_readout("pulses", "sweep_pulses_fine", "--first", "20", "--last", "40", "--step", "5")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertEqual(values["shift_a025"], 0)
        self.assertEqual(values["shift_a030"], 2)
        self.assertEqual(values["shift_a035"], 3)
        self.assertEqual(values["trip"], 0.35)
        self.assertEqual(len(misses(result)), 2)
        self.assertIn("0.30 V", misses(result)[0])
        self.assertIn("0.40 V", misses(result)[1])

    def test_no_trip(self):
        result = run_readout("pulses", "sweep_pulses_none", "--first", "20", "--last", "60")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertNotIn("trip", figures(result))
        self.assertEqual(len(misses(result)), 1)


class Tables(unittest.TestCase):
    def table(self, case):
        result = subprocess.run([sys.executable, SCRIPT, "table", os.path.join(CASES, case)],
                                capture_output=True, text=True, cwd=ROOT)
        self.assertEqual(result.returncode, 0, result.stderr)
        return [line.split() for line in result.stdout.splitlines()]

    def test_run_fall(self):
        rows = self.table("readout_post_run_fall.log")
        self.assertIn(["fall1", "-", "4", "5"], rows)
        self.assertIn(["fall2", "-", "8", "6"], rows)
        self.assertIn(["spread", "=", "4"], rows)
        self.assertEqual(sum(row[0] == "miss:" for row in rows if row), 3)

    def test_pulses(self):
        rows = self.table("readout_post_pulses.log")
        self.assertIn(["idle", "16"], rows)
        self.assertIn(["0.40", "14", "2"], rows)
        self.assertIn(["trip", "=", "0.50"], rows)

    def test_pulses_in_fine_steps(self):
        rows = self.table("readout_post_pulses_fine.log")
        self.assertIn(["0.45", "218", "0"], rows)
        self.assertIn(["0.55", "160", "58"], rows)
        self.assertIn(["trip", "=", "0.55"], rows)

    def test_garbled(self):
        result = subprocess.run([sys.executable, SCRIPT, "table",
                                 os.path.join(CASES, "readout_post_garbled.log")],
                                capture_output=True, text=True, cwd=ROOT)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("three", result.stderr)

    def test_missing(self):
        result = subprocess.run([sys.executable, SCRIPT, "table",
                                 os.path.join(CASES, "readout_post_absent.log")],
                                capture_output=True, text=True, cwd=ROOT)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)


class Decks(unittest.TestCase):
    def test_monitor_as_in_its_file(self):
        with open(os.path.join(ROOT, "circuits", "monitor.spice")) as handle:
            lines = [line.strip() for line in handle]
        body = lines[lines.index(next(line for line in lines if line.startswith(".subckt monitor"))) + 1:
                     lines.index(".ends monitor")]
        instances = [line for line in body if line and not line.startswith("*")]
        self.assertTrue(instances)
        for deck in ("readout.sp", "sweep_run_fall.sp"):
            with open(os.path.join(ROOT, "benches", deck)) as handle:
                deck_lines = {line.strip() for line in handle}
            for line in instances:
                self.assertIn(line, deck_lines, deck)


class Failures(unittest.TestCase):
    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(message, result.stderr)

    def test_missing_waveform(self):
        self.assertFails(check("readout_missing_wave", *FALLS), "fall2")

    def test_missing_window_line(self):
        self.assertFails(check("readout_missing_window", *FALLS), "fall2")

    def test_missing_bit(self):
        self.assertFails(check("readout_missing_bit", *FALLS), "fall2_q4")

    def test_garbled_waveform(self):
        self.assertFails(check("readout_garbled_wave", *FALLS), "fall1")

    def test_garbled_bit(self):
        self.assertFails(check("readout_garbled_bit", *FALLS), "fall2_q3")

    def test_missing_log(self):
        self.assertFails(check("readout_absent", *FALLS), "cannot read log")

    def test_unnamed_window(self):
        self.assertFails(run_readout("check", "readout_known", "--run-fall", "fall1", "exact"), "fall2")

    def test_named_window_absent(self):
        self.assertFails(check("readout_known", "--run-fall", "fall1", "fall2", "fall3"), "fall3")

    def test_no_supply(self):
        self.assertFails(run_readout("check", "readout_known", *FALLS, vdd=None), "supply")

    def test_dead_window(self):
        self.assertFails(check("readout_dead", *FALLS), "window exact")

    def test_dead_idle(self):
        self.assertFails(run_readout("pulses", "sweep_pulses_dead", "--first", "20", "--last", "60"),
                         "idle")

    def test_amplitude_step_off_the_range(self):
        self.assertFails(run_readout("pulses", "sweep_pulses_fine", "--first", "20", "--last", "40",
                                     "--step", "15"), "do not reach")

    def test_amplitude_step_not_positive(self):
        self.assertFails(run_readout("pulses", "sweep_pulses_fine", "--first", "20", "--last", "40",
                                     "--step", "0"), "positive")

    def test_amplitude_window_missing(self):
        self.assertFails(run_readout("pulses", "sweep_pulses_fine", "--first", "20", "--last", "45",
                                     "--step", "5"), "a045")

    def test_old_amplitude_names(self):
        result = subprocess.run([sys.executable, SCRIPT, "table",
                                 os.path.join(CASES, "readout_post_pulses_tenths.log")],
                                capture_output=True, text=True, cwd=ROOT)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("hundredths", result.stderr)


if __name__ == "__main__":
    unittest.main()
