# ============================================================================
#  test_datasheet_figures.py    Tests of the datasheet tables from run logs
# ============================================================================
import importlib.util
import os
import sys
import tempfile
import unittest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "datasheet_figures.py")

sys.dont_write_bytecode = True
spec = importlib.util.spec_from_file_location("datasheet_figures", SCRIPT)
datasheet_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_figures)

CORNERS  = datasheet_figures.CORNERS
SUPPLIES = {corner: 1.8 for corner in CORNERS}


# ----------------------------------------------------------------------------
#  Run folders as signoff leaves them
# ----------------------------------------------------------------------------
def log(root, bench, where, figures, noise=True):
    folder = os.path.join(root, "spec", bench, where)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        if noise:
            handle.write("Circuit: * bench\nbase_s              =  8.673385e-01 from=  2.0e-09 to=  5.0e-09\n")
        for name, value in figures.items():
            handle.write(f"{name} = {value}\n")


def single_run(root, levels=(0.80, 0.83, 0.86)):
    for index, corner in enumerate(CORNERS):
        log(root, "dcop", corner, {"out_1ua_v": 0.8 + 0.01 * index})
        log(root, "ac", corner, {"well_mv": 110.0 * index, "vddc_v": 1.79 - 0.01 * index})
        log(root, "well_loop", corner, {"substrate_bound_ua": 1.5 * index})
        log(root, "startup", corner, {"substrate_peak_ua": 0.25 * index})
    for number, level in enumerate(levels, start=1):
        log(root, "dcop", f"tt_sample_{number}", {"out_1ua_v": level})


def pair_run(root, delays=(-3.0, 1.0, 2.0)):
    for index, corner in enumerate(CORNERS):
        walk = {name: 250.0 - 10 * step - index for step, (name, _) in enumerate(datasheet_figures.WALK[:-1])}
        walk["walk_ps"] = 60.0
        log(root, "crosstalk", corner, walk)
    for number, delay in enumerate(delays, start=1):
        log(root, "channels", f"tt_sample_{number}",
            {"zt_offset_db": 0.1 * number, "delay_offset_ps": delay, "drift_offset_ps": -0.5})


class Tables(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.single = os.path.join(self.folder.name, "kokpeak")
        self.pair = os.path.join(self.folder.name, "kokpeak_rx2")

    def tearDown(self):
        self.folder.cleanup()

    def text(self):
        return datasheet_figures.document(self.single, self.pair, "test run", SUPPLIES)

    def row(self, text, label):
        return next(line for line in text.splitlines() if line.startswith(label))

    def test_known_answers(self):
        single_run(self.single)
        pair_run(self.pair)
        text = self.text()
        self.assertIn("test run", text)
        self.assertEqual(self.row(text, "20 uA").split()[2:], ["250.0", "249.0", "248.0", "247.0", "246.0"])
        self.assertEqual(self.row(text, "2 mA").split()[2:7], ["190.0", "189.0", "188.0", "187.0", "186.0"])
        # Delays -3, 1, 2 ps: mean 0, sigma 2.65, worst -3
        delay = self.row(text, "Delay, return less start").split()
        self.assertEqual(delay[-4:], ["0", "2.65", "-3.00", "ps"])
        self.assertEqual(self.row(text, "ff_hot").split()[1], "840.0")
        self.assertIn("800.0 to 860.0, sigma 30.0", text)
        # 110 mV a corner below vdd, less 10 mV a corner more across the header
        self.assertEqual(self.row(text, "Chain source").split()[-5:], ["-10.0", "90.0", "190.0", "290.0", "390.0"])

    def test_worst_in_either_order(self):
        for delays, worst in (((-3.0, 1.0, 2.5), "-3.00"), ((3.5, -1.0, 2.0), "3.50")):
            with self.subTest(delays=delays):
                single_run(self.single)
                pair_run(self.pair, delays)
                self.assertEqual(self.row(self.text(), "Delay, return less start").split()[-2], worst)

    def test_missing_figure_fails(self):
        single_run(self.single)
        pair_run(self.pair)
        log(self.pair, "crosstalk", "ss_hot", {"walk_ps": 60.0})
        with self.assertRaises(datasheet_figures.InputError):
            self.text()

    def test_garbled_figure_fails(self):
        single_run(self.single)
        pair_run(self.pair)
        log(self.single, "ac", "ff_cold", {"well_mv": "garbled", "vddc_v": 1.7})
        with self.assertRaises(datasheet_figures.InputError):
            self.text()

    def test_missing_samples_fail(self):
        single_run(self.single, levels=())
        pair_run(self.pair)
        with self.assertRaises(datasheet_figures.InputError):
            self.text()

    def test_corner_without_supply_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "limits.toml")
            with open(path, "w") as handle:
                handle.write('[[corner]]\nname = "tt"\nvdd = 1.8\n')
            with self.assertRaisesRegex(datasheet_figures.InputError, "no vdd for ss_cold"):
                datasheet_figures.corner_supplies(path)

    def test_missing_run_folder_fails(self):
        single_run(self.single)
        self.assertEqual(datasheet_figures.main([self.single, self.pair, "--run", "test run",
                                                 "--limits", os.path.join(ROOT, "signoff", "kokpeak.limits.toml"),
                                                 "--out", os.path.join(self.folder.name, "out.rst")]), 1)
        self.assertFalse(os.path.exists(os.path.join(self.folder.name, "out.rst")))


if __name__ == "__main__":
    unittest.main()
