# ============================================================================
#  test_merge_fingers.py    Tests of the extracted finger merge
# ============================================================================
import importlib.util
import math
import os
import re
import shutil
import statistics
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
        self.assertTrue(edge[0].endswith(" m=2 mult=2"))
        self.assertIn(" out in vdd vdd ", edge[0])

    def test_unlike_devices_stay_apart(self):
        nfets = [line for line in devices(self.out) if "nfet" in line]
        self.assertEqual(len(nfets), 2)
        self.assertTrue(all(line.endswith(" m=1 mult=1") for line in nfets))

    def test_mult_beside_every_m(self):
        counts = sorted(line.split()[-2:] for line in devices(self.out))
        self.assertEqual(counts, [["m=1", "mult=1"]] * 3 + [["m=2", "mult=2"]])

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


# ----------------------------------------------------------------------------
#  Mismatch of merged devices against their fingers
# ----------------------------------------------------------------------------
KIT       = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                         "libs.tech", "combined", "continuous")
KIT_FILES = ["parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
             "models_global.spice", "models_fet.spice"]
FINGER    = "sky130_fd_pr__pfet_01v8 ad=0.198 as=0.198 l=0.15 pd=1.53 ps=1.53 w=1.2"
FINGERS   = 26            # input pfet of stages 2 to 4
GROUPS    = 40
SEED      = 7
CURRENT   = re.compile(r"^i\(v(fingers|merged|shared)(\d+)\) = (\S+)$", re.M)


def bank(name, lines):
    ports = " ".join(f"d{group}" for group in range(GROUPS))
    return [f".subckt {name} g s b {ports}"] + lines + [f".ends {name}"]


def mismatch_deck():
    """One operating point of 40 groups of separate fingers, the same groups
    merged by the script, and the merge with m alone."""
    fingers = [f"X{group}_{finger} d{group} g s b {FINGER}"
               for group in range(GROUPS) for finger in range(FINGERS)]
    merged, _, _ = merge_fingers.merge(bank("fingers", fingers))
    merged = merged[1:-1]
    shared = [re.sub(r" mult=\d+$", "", line) for line in merged]

    deck = ["* finger merge against separate fingers over a mismatch run",
            ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1"]
    deck += [f".include {os.path.join(KIT, name)}" for name in KIT_FILES]
    deck += [f".option seed={SEED}", ".temp 27"]
    deck += bank("fingers", fingers) + bank("merged", merged) + bank("shared", shared)

    # Saturated at 0.9 V of gate and drain drive
    deck += ["vsource s 0 1.8", "vgate g 0 0.9", "vdrain drain 0 0.9"]
    for name in ("fingers", "merged", "shared"):
        deck.append(f"x{name} g s s " + " ".join(f"{name}{group}" for group in range(GROUPS)) + f" {name}")
        deck += [f"v{name}{group} {name}{group} drain 0" for group in range(GROUPS)]
    deck += [".control", "set num_threads=1", "op"]
    for name in ("fingers", "merged", "shared"):
        deck.append("print " + " ".join(f"i(v{name}{group})" for group in range(GROUPS)))
    deck += [".endc", ".end"]
    return "\n".join(deck) + "\n"


def log_sigma_bound(first, second):
    """Three standard errors of ln(s1/s2) for two sample sigmas of normal
    samples, each of which has a standard error near 1/sqrt(2(n-1))."""
    return 3 * math.sqrt(1 / (2 * (first - 1)) + 1 / (2 * (second - 1)))


class Bound(unittest.TestCase):

    def test_known_answer(self):
        self.assertAlmostEqual(log_sigma_bound(40, 40), 3 / math.sqrt(39), places=12)
        self.assertAlmostEqual(log_sigma_bound(11, 21), 3 * math.sqrt(0.05 + 0.025), places=12)


class Mismatch(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.currents = {}
        ngspice = shutil.which("ngspice")
        missing = [name for name in KIT_FILES if not os.path.isfile(os.path.join(KIT, name))]
        if ngspice is None or missing:
            cls.problem = "ngspice is not installed" if ngspice is None else f"no {missing[0]} in {KIT}"
            return
        with tempfile.TemporaryDirectory() as workdir:
            with open(os.path.join(workdir, ".spiceinit"), "w") as f:
                f.write("set ngbehavior=hsa\nset ng_nomodcheck\n")
            with open(os.path.join(workdir, "mismatch.sp"), "w") as f:
                f.write(mismatch_deck())
            done = subprocess.run([ngspice, "-b", "mismatch.sp"], cwd=workdir, capture_output=True, text=True)
        for name, _, value in CURRENT.findall(done.stdout):
            cls.currents.setdefault(name, []).append(float(value))
        counts = [len(cls.currents.get(name, [])) for name in ("fingers", "merged", "shared")]
        cls.problem = None if counts == [GROUPS] * 3 else \
            f"ngspice exited {done.returncode} with {counts} currents: {done.stdout[-300:]}{done.stderr[-300:]}"

    def setUp(self):
        if self.problem:
            self.fail(self.problem)

    def spread(self, name):
        values = self.currents[name]
        return statistics.stdev(values) / statistics.mean(values)

    def test_merged_current_is_the_fingers_sum(self):
        for name in ("merged", "shared"):
            ratio = statistics.mean(self.currents[name]) / statistics.mean(self.currents["fingers"])
            self.assertAlmostEqual(ratio, 1.0, delta=0.01)

    def test_merged_sigma_matches_the_fingers(self):
        bound = log_sigma_bound(GROUPS, GROUPS)
        self.assertLess(abs(math.log(self.spread("merged") / self.spread("fingers"))), bound)

    def test_m_alone_fails_the_same_bound(self):
        bound = log_sigma_bound(GROUPS, GROUPS)
        self.assertGreater(abs(math.log(self.spread("shared") / self.spread("fingers"))), bound)


if __name__ == "__main__":
    unittest.main()
