import unittest

from common import CASES, figures, run_script


def run_straps(name, start="0.5n", stop="5.5n", windows=4):
    return run_script("straps.py", ["--dir", CASES, "--name", name, "--from", start, "--to", stop,
                                    "--windows", str(windows)])


# KNOWN ANSWERS
# straps_known: four windows on 1.8 V rails, short at 1.0 and 3.3 ns, long at 2.15 and 4.45 ns,
# straight segments between the samples. Short window 1 starts vsn at 1.0514 ns and vsp at
# 1.05625 ns; vsp ends short window 2 60 ps after vsn; vsp starts long window 2 75 ps before
# vsn. vsn stays 50 mV above ground in short window 1, vsp 50 mV below the supply there.
# straps_lifted: the same with both local rails and both straps 0.1 V higher.
class KnownAnswer(unittest.TestCase):
    def check(self, values):
        self.assertEqual(values["windows"], 4)
        self.assertAlmostEqual(values["short_width_ps"], 248.6, delta=0.05)
        self.assertAlmostEqual(values["long_width_ps"], 525.0, delta=0.05)
        self.assertAlmostEqual(values["skew_start_short"], 4.8, delta=0.05)
        self.assertAlmostEqual(values["skew_end_short"], 60.0, delta=0.05)
        self.assertAlmostEqual(values["skew_start_long"], -75.0, delta=0.05)
        self.assertAlmostEqual(values["skew_end_long"], -0.6, delta=0.05)
        self.assertAlmostEqual(values["vsn_low_short"], 0.05, delta=1e-4)
        self.assertAlmostEqual(values["vsn_low_long"], 0.0, delta=1e-4)
        self.assertAlmostEqual(values["vsp_high_short"], 1.75, delta=1e-4)
        self.assertAlmostEqual(values["vsp_high_long"], 1.80, delta=1e-4)
        self.assertAlmostEqual(values["vsn_short"], 0.05, delta=1e-4)
        self.assertAlmostEqual(values["vsp_short"], 0.05, delta=1e-4)
        self.assertAlmostEqual(values["skew"], 75.0, delta=0.05)

    def test_known(self):
        result = run_straps("straps_known")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.check(figures(result))

    def test_levels_from_local_rails(self):
        result = run_straps("straps_lifted")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.check(figures(result))

    def test_span_starting_inside_a_window(self):
        # from 1.2 ns short window 1 is cut, and the span holds three whole windows
        result = run_straps("straps_known", start="1.2n", windows=3)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result)
        self.assertEqual(values["windows"], 3)
        self.assertAlmostEqual(values["vsp_short"], 0.0, delta=1e-4)


# FAILURES
class Failures(unittest.TestCase):
    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(message, result.stderr)

    def test_missing_file(self):
        self.assertFails(run_straps("straps_none"), "straps_none.txt")

    def test_garbled(self):
        self.assertFails(run_straps("straps_garbled"), "line 10")

    def test_truncated(self):
        self.assertFails(run_straps("straps_truncated"), "truncated")

    def test_swapped_columns(self):
        self.assertFails(run_straps("straps_swapped"), "v(xcore.vsp) v(xcore.vsn)")

    def test_partial_swing(self):
        # vsp rises only to 0.8 V in short window 1, so it never crosses mid-rail there
        self.assertFails(run_straps("straps_partial"), "vsp does not rise")

    def test_fewer_windows(self):
        self.assertFails(run_straps("straps_known", windows=5), "fewer than the 5")

    def test_span_beyond_the_data(self):
        self.assertFails(run_straps("straps_known", stop="8n"), "not the span")

    def test_no_folder(self):
        result = run_script("straps.py", ["--name", "straps_known", "--from", "0.5n", "--to", "5.5n",
                                          "--windows", "4"])
        self.assertFails(result, "SIGNOFF_DIR")

if __name__ == "__main__":
    unittest.main()
