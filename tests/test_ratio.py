import math
import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "ratio.py")
CASES = os.path.join(ROOT, "tests", "cases")
FIT = ["--from", "5n", "--fit-from", "50n", "--to", "199n", "--period", "2.3n"]


def run_ratio(*arguments, vdd="1.8"):
    command = [sys.executable, SCRIPT, *arguments]
    if vdd is not None and arguments[0] != "caps":
        command += ["--vdd", vdd]
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)


def point(name, **keywords):
    return run_ratio("point", name, "--dir", CASES, *FIT, **keywords)


def sweep(*points, limit=None):
    arguments = ["sweep", *FIT]
    if limit is not None:
        arguments += ["--limit", str(limit)]
    arguments += [f"{value}={os.path.join(CASES, f'ratio_{name}.txt')}" for value, name in points]
    return run_ratio(*arguments)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = value
    return values


def treads(result):
    return [line for line in result.stdout.splitlines() if line.startswith("tread:")]


# KNOWN ANSWERS
# ratio_known: rising edges every 1.725 ns from 1 ns, 4/3 of the 2.3 ns stimulus rate, 200 ns long.
# ratio_700 to ratio_731: the same at 0.700 to 0.731 of the stimulus rate.
class KnownAnswer(unittest.TestCase):
    def test_ratio(self):
        result = point("ratio_known")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertAlmostEqual(float(values["ratio"]), 4 / 3, delta=2e-6)
        self.assertIn("nearest: 4/3", result.stdout.splitlines())

    def test_counts_rising_edges_only(self):
        # rising edges at 1 + 1.725 k ns: 112 in (5, 199] ns, 86 of them after 50 ns
        values = figures(point("ratio_known"))
        self.assertEqual(values["count"], "112")
        self.assertEqual(values["edges"], "86")

    def test_step_of_a_thousandth(self):
        low = float(figures(point("ratio_700"))["ratio"])
        high = float(figures(point("ratio_701"))["ratio"])
        self.assertAlmostEqual(low, 0.700, delta=2e-6)
        self.assertAlmostEqual(high - low, 1e-3, delta=2e-6)

    def test_swapped_edge(self):
        # edge 60 is 0.4 ns late, so the periods on either side swap lengths; the fit barely moves
        values = figures(point("ratio_swapped"))
        self.assertEqual(values["count"], "112")
        self.assertAlmostEqual(float(values["ratio"]), 4 / 3, delta=1e-4)
        self.assertNotAlmostEqual(float(values["ratio"]), 4 / 3, delta=1e-6)

    def test_missing_edge(self):
        # edge 60 left out: one count fewer, and the fit sees the slip rather than hiding it
        values = figures(point("ratio_missing"))
        self.assertEqual(values["count"], "111")
        self.assertLess(float(values["ratio"]), 4 / 3 - 1e-2)

    def test_frozen_ring(self):
        # the ring stops after 60 ns, so six edges lie after 50 ns
        result = point("ratio_frozen")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertNotIn("ratio", figures(result))
        self.assertIn("frozen", result.stdout)


# TREADS
# Unlocked neighbours move by 5e-3 and one pair by 1e-3, which is no tread.
WIDE_FIRST = [(86, "700"), (87, "705"), (88, "710"), (89, "711"), (90, "716"), (91, "716"),
              (92, "716"), (93, "721"), (94, "726"), (95, "726"), (96, "731")]
WIDE_LAST = [(86, "700"), (87, "705"), (88, "705"), (89, "710"), (90, "711"), (91, "716"),
             (92, "721"), (93, "721"), (94, "721"), (95, "726"), (96, "731")]


class Treads(unittest.TestCase):
    def test_wide_tread_first(self):
        result = sweep(*WIDE_FIRST)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertAlmostEqual(float(values["unlocked_change"]), 5e-3, delta=1e-6)
        self.assertEqual(values["widest_tread"], "2")
        self.assertEqual(values["widest_tread_from"], "90")
        self.assertEqual(len(treads(result)), 2)

    def test_wide_tread_last(self):
        result = sweep(*WIDE_LAST)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertEqual(values["widest_tread"], "2")
        self.assertEqual(values["widest_tread_from"], "92")
        self.assertEqual(len(treads(result)), 2)

    def test_limit(self):
        result = sweep(*WIDE_FIRST, limit=1)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(sum(line.startswith("miss:") for line in result.stdout.splitlines()), 1)
        self.assertNotIn("miss:", sweep(*WIDE_FIRST, limit=2).stdout)

    def test_no_tread(self):
        result = sweep((86, "700"), (87, "705"), (88, "710"), (89, "711"), (90, "716"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result)["widest_tread"], "0")
        self.assertEqual(treads(result), [])

    def test_frozen_point_breaks_a_tread(self):
        result = sweep((86, "frozen"), (87, "716"), (88, "716"), (89, "721"), (90, "726"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result)["widest_tread"], "1")
        self.assertEqual(figures(result)["widest_tread_from"], "87")


# FAILURES
class Failures(unittest.TestCase):
    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(message, result.stderr)

    def test_garbled(self):
        self.assertFails(point("ratio_garbled"), "line 41")

    def test_empty(self):
        self.assertFails(point("ratio_empty"), "empty")

    def test_missing_file(self):
        self.assertFails(point("ratio_none"), "ratio_none.txt")

    def test_no_supply(self):
        self.assertFails(point("ratio_known", vdd=None), "SIGNOFF_VDD")

    def test_fit_outside_window(self):
        result = run_ratio("point", "ratio_known", "--dir", CASES, "--from", "5n", "--fit-from", "250n",
                           "--to", "199n", "--period", "2.3n", "--vdd", "1.8")
        self.assertFails(result, "inside the window")

    def test_missing_point(self):
        self.assertFails(sweep((86, "700"), (87, "705"), (89, "710"), (90, "711")), "missing")

    def test_points_out_of_order(self):
        self.assertFails(sweep((86, "700"), (88, "705"), (87, "710")), "rising order")

    def test_garbled_point(self):
        self.assertFails(sweep((86, "700"), (87, "garbled"), (88, "710")), "line 41")

    def test_ratio_never_moves(self):
        self.assertFails(sweep((86, "716"), (87, "716"), (88, "716")), "does not move")

    def test_every_point_frozen(self):
        self.assertFails(sweep((86, "frozen"), (87, "frozen"), (88, "frozen")), "no two")


# STACK NODES
# stack_nodes.spice: pv of every stage 4 fF of wire (2 + 2 fF on stage 1, one of them to nv),
# nv 3 fF; junctions of one 1.2 um pMOS and two 3.6 um pMOS on pv.
class StackNodes(unittest.TestCase):
    def test_known(self):
        result = run_ratio("caps", os.path.join(CASES, "stack_nodes.spice"))
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertEqual(values["pv_wire_min"], "4.00")
        self.assertEqual(values["pv_wire_max"], "5.00")
        self.assertEqual(values["nv_wire_max"], "4.00")
        self.assertEqual(values["nv_wire_min"], "3.00")
        rows = [line.split() for line in result.stdout.splitlines()]
        self.assertIn(["1", "5.00", "2.436,", "18.54", "4.00", "1.392,", "11.34"], rows)

    def test_stage_missing(self):
        result = run_ratio("caps", os.path.join(CASES, "stack_nodes_short.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("14 pv nodes", result.stderr)

    def test_absent(self):
        result = run_ratio("caps", os.path.join(CASES, "stack_nodes_none.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)


# PHASE RESPONSE
# Written by tests/cases/make_phase_cases.py: a 1.2 ns ring that loses each 400 ps freeze plus
# 10 + 5 sin(2 pi phase) ps, from 20 ns on. phase_known steps the phases by the golden section,
# phase_double doubles the run-on, phase_few has 12 freezes and phase_one_phase starts every
# freeze near one phase.
def phase(case, *swap):
    names = list(swap) or ["clk", "vsn"]
    return run_ratio("phase", *names, "--dir", os.path.join(CASES, case), "--from", "10n", "--to", "320n",
                     "--guard", "1.5n")


def phase_rows(result):
    rows = []
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] != "=" and not words[0].isalpha():
            rows.append(tuple(float(word) for word in words))
    return rows


class PhaseResponse(unittest.TestCase):
    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)

    def test_known(self):
        result = phase("phase_known")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertEqual(values["freezes"], "50")
        self.assertAlmostEqual(float(values["ring_period_ps"]), 1200.0, delta=0.01)
        self.assertAlmostEqual(float(values["run_on_spread_ps"]), 10.0, delta=0.1)
        rows = phase_rows(result)
        self.assertEqual(len(rows), 50)
        for where, length, run_on in rows:
            self.assertAlmostEqual(length, 400.0, delta=0.1)
            self.assertAlmostEqual(run_on, 10 + 5 * math.sin(2 * math.pi * where), delta=0.05)

    def test_double_run_on(self):
        known = figures(phase("phase_known"))
        double = figures(phase("phase_double"))
        self.assertAlmostEqual(float(double["run_on_spread_ps"]), 2 * float(known["run_on_spread_ps"]), delta=0.2)
        self.assertAlmostEqual(float(double["run_on_median_ps"]), 20.0, delta=1.0)

    def test_one_phase(self):
        self.assertFails(phase("phase_one_phase"), "too few phases")

    def test_few_freezes(self):
        self.assertFails(phase("phase_few"), "12 freezes")

    def test_swapped(self):
        self.assertFails(phase("phase_known", "vsn", "clk"), "freezes in the window")

    def test_missing(self):
        self.assertFails(phase("phase_absent"), "cannot read")

    def test_garbled(self):
        result = run_ratio("phase", "ratio_garbled", "vsn", "--dir", CASES, "--from", "10n", "--to", "320n",
                           "--guard", "1.5n")
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
