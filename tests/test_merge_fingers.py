# ============================================================================
#  test_merge_fingers.py    Tests of the extracted finger merge
# ============================================================================
import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "merge_fingers.py")
CASES  = os.path.join(ROOT, "tests", "cases", "merge")

spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(lines):
    return [line for line in lines if line.startswith("X")]


class KnownAnswers(unittest.TestCase):

    def setUp(self):
        with open(os.path.join(CASES, "fingers.spice")) as f:
            self.out, self.before, self.after = merge_fingers.merge(f.readlines())

    def test_counts(self):
        self.assertEqual((self.before, self.after), (5, 4))

    def test_reversed_finger_joins_its_twin(self):
        pfets = [line for line in devices(self.out) if "pfet" in line]
        edge = [line for line in pfets if "ad=0.198 as=0.372" in line]
        self.assertEqual(len(edge), 1)
        self.assertTrue(edge[0].endswith("m=2"))
        self.assertIn(" out in vdd vdd ", edge[0])

    def test_unlike_devices_stay_apart(self):
        nfets = [line for line in devices(self.out) if "nfet" in line]
        self.assertEqual(len(nfets), 2)
        self.assertTrue(all(line.endswith("m=1") for line in nfets))

    def test_other_lines_kept(self):
        self.assertIn("C0 out vss 1.5e-15", self.out)
        self.assertEqual(self.out[-1], ".ends pair")


class BadInputs(unittest.TestCase):

    def run_script(self, name):
        with tempfile.TemporaryDirectory() as workdir:
            return subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, name),
                                   os.path.join(workdir, "out.spice")], capture_output=True, text=True)

    def test_garbled_size_fails(self):
        self.assertNotEqual(self.run_script("garbled.spice").returncode, 0)

    def test_missing_file_fails(self):
        self.assertNotEqual(self.run_script("absent.spice").returncode, 0)

    def test_no_subcircuit_fails(self):
        self.assertNotEqual(self.run_script("no_subckt.spice").returncode, 0)

    def test_continuation_line_fails(self):
        with self.assertRaises(ValueError):
            merge_fingers.merge([".subckt a b\n", "X0 b b b b sky130_fd_pr__nfet_01v8 w=1\n", "+ l=0.15\n"])


if __name__ == "__main__":
    unittest.main()
