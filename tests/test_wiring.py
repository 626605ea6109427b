import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "wiring.py")
CASES = os.path.join(ROOT, "tests", "cases")


# KNOWN ANSWER
# wiring_core.spice: n1 0.75 fF (0.05 of it to vsn), n2 1.25 fF, pv 0.30 and 0.52 fF (0.02 of
# it to vgp), nv 0.25 and 0.35 fF, vsn 12.65 fF (2 to vgn), vsp 12, vgn 10, vgp 9.02, gr 0.4,
# plate 0.63, dither 1.03 fF (0.03 of it to the plate, none to n8). The capacitor after .ends
# is not the core's.
class KnownAnswer(unittest.TestCase):
    def test_classes_and_straps(self):
        result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "wiring_core.spice")],
                                capture_output=True, text=True, cwd=ROOT)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        self.assertEqual(values["output_wire_min"], "0.75")
        self.assertEqual(values["output_wire_max"], "1.25")
        self.assertEqual(values["output_wire_mean"], "1.00")
        self.assertEqual((values["pv_wire_min"], values["pv_wire_max"]), ("0.30", "0.52"))
        self.assertEqual(values["nv_wire_mean"], "0.30")
        self.assertEqual(values["vsn_wire"], "12.65")
        self.assertEqual(values["vsn_ring"], "0.050")
        self.assertEqual(values["vsn_to_ground_straps"], "2.00")
        self.assertEqual(values["vgn_wire"], "10.00")
        self.assertEqual(values["vgp_ring"], "0.020")
        self.assertEqual(values["vsp_ring"], "0.000")
        self.assertIn("straps             4      9.02     12.65", result.stdout)
        self.assertEqual(values["n1_wire"], "0.75")
        self.assertEqual((values["gr_wire"], values["plate_wire"]), ("0.40", "0.63"))
        self.assertEqual(values["dither_wire"], "1.03")
        self.assertEqual(values["n8_to_dither"], "0.000")


if __name__ == "__main__":
    unittest.main()
