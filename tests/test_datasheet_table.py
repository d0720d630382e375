# ============================================================================
#  test_datasheet_table.py    Tests of the datasheet characteristics table
# ============================================================================
import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "datasheet_table.py")
CASES  = os.path.join(ROOT, "tests", "cases", "datasheet")
CONFIG = os.path.join(CASES, "receiver.toml")

sys.dont_write_bytecode = True
spec = importlib.util.spec_from_file_location("datasheet_table", SCRIPT)
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)


def rows(values_file):
    config = datasheet_table.load_config(CONFIG)
    values = datasheet_table.read_values(os.path.join(CASES, values_file), config)
    crossing_config = datasheet_table.load_config(os.path.join(CASES, "crossings.toml"))
    crossings = (crossing_config, datasheet_table.read_values(os.path.join(CASES, "crossings_values.csv"),
                                                              crossing_config))
    missing = set()
    table = {item["name"]: datasheet_table.table_row(item, config, values, crossings, missing)
             for item in config["specs"]}
    return table, missing


def run_script(values_file, out):
    return subprocess.run([sys.executable, "-B", SCRIPT, os.path.join(CASES, values_file),
                           os.path.join(CASES, "crossings_values.csv"), "--run", "test run",
                           "--config", CONFIG, "--crossings-config", os.path.join(CASES, "crossings.toml"),
                           "--out", out], capture_output=True, text=True, cwd=ROOT)


class Picking(unittest.TestCase):

    def test_min_typ_max_in_both_orders(self):
        for values_file in ("values.csv", "values_reversed.csv"):
            table, missing = rows(values_file)
            self.assertEqual(missing, set())
            self.assertEqual(table["gain"][1:4], ["11.0", "12.0", "15.0"])
            self.assertEqual(table["delay"][1:4], ["1.00", "2.00", "4.00"])
            self.assertEqual(table["error"][1:4], ["2.00", "3.50", "4.25"])

    def test_mismatch_and_crossings(self):
        table, _ = rows("values.csv")
        self.assertEqual(table["delay"][5], "1.90 to 2.50, 3 at tt")
        self.assertEqual(table["delay_mismatch"][1:6], ["\u2013"] * 4 + ["1.90 to 2.50, 3 at tt"])
        self.assertEqual(table["gain"][4], "13.5")
        self.assertEqual(table["gain"][6], "min 10 dB")
        self.assertEqual(table["delay"][6], "max 5 ns")

    def test_netlist(self):
        table, _ = rows("values.csv")
        self.assertEqual(table["gain"][7], "extracted core")
        self.assertEqual(table["error"][7], "model")

    def test_bounds(self):
        limit_text = datasheet_table.limit_text
        self.assertEqual(limit_text({"min": 10, "unit": "dB"}), "min 10 dB")
        self.assertEqual(limit_text({"max": 5, "unit": "ns"}), "max 5 ns")
        self.assertEqual(limit_text({"stretch": True, "unit": "ps"}), "none")

    def test_row_without_bound_must_be_stretch(self):
        corner = '[[corner]]\nname = "tt"\nprocess = "tt"\n'
        for stretch, fails in (("", True), ("stretch = true\n", False)):
            with tempfile.TemporaryDirectory() as folder:
                path = os.path.join(folder, "config.toml")
                with open(path, "w") as f:
                    f.write(corner + f'[[spec]]\nname = "walk"\nfigure = "pair.walk_ps"\n{stretch}')
                if fails:
                    with self.assertRaisesRegex(datasheet_table.InputError, "neither min nor max"):
                        datasheet_table.load_config(path)
                else:
                    self.assertEqual(datasheet_table.load_config(path)["specs"][0]["name"], "walk")

    def test_statistic_row(self):
        config_text = ('[[corner]]\nname = "tt"\nprocess = "tt"\n[[corner]]\nname = "ff_cold"\nprocess = "ff"\n'
                       '[[spec]]\nname = "spread"\nfigure = "pulse.chain_ma"\nmax = 0.03\nstatistic = "sigma/mean"\n'
                       'samples = 30\ncorners = ["ff_cold"]\n')
        rows = {"right": ('spread,"ff_cold, sigma/mean of 30 samples",0.0275,,schematic\n', None),
                "wrong statistic": ('spread,"ff_cold, sigma of 30 samples",0.0275,,schematic\n', "statistic"),
                "wrong corner": ('spread,"ss_cold, sigma/mean of 30 samples",0.0275,,schematic\n', "no corner")}
        for case, (line, error) in rows.items():
            with self.subTest(case=case), tempfile.TemporaryDirectory() as folder:
                config_path = os.path.join(folder, "config.toml")
                values_path = os.path.join(folder, "values.csv")
                with open(config_path, "w") as f:
                    f.write(config_text)
                with open(values_path, "w") as f:
                    f.write("row,where,value,unit,netlist\n" + line)
                config = datasheet_table.load_config(config_path)
                if error:
                    with self.assertRaisesRegex(datasheet_table.InputError, error):
                        datasheet_table.read_values(values_path, config)
                    continue
                values = datasheet_table.read_values(values_path, config)
                missing = set()
                row = datasheet_table.table_row(config["specs"][0], config, values, None, missing)
                self.assertEqual(row[5], "0.0275, sigma/mean of 30 at ff_cold")
                self.assertEqual(missing, set())

    def test_numbers(self):
        number = datasheet_table.number
        self.assertEqual([number(v) for v in (0, 9.996, 0.0082074, -3.14159, 66.19891)],
                         ["0", "10.0", "0.00821", "-3.14", "66.2"])


class Script(unittest.TestCase):

    def test_complete_run(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "chars.rst")
            result = run_script("values.csv", out)
            self.assertEqual(result.returncode, 0, result.stderr)
            with open(out) as f:
                text = f.read()
        self.assertTrue(text.startswith(".. chars.rst    written by "
                                        "scripts/datasheet_table.py from test run, do not edit"))
        self.assertIn("Netlist [#netlist-chars]_", text)
        self.assertIn(".. [#netlist-chars] ", text)
        self.assertIn(".. list-table:: Stretch rows, test run", text)
        self.assertNotIn("not run\n", text)

    def test_missing_row_is_printed_and_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "chars.rst")
            result = run_script("values_missing.csv", out)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("delay", result.stderr)
            with open(out) as f:
                text = f.read()
        delay = text[text.index("Delay from input to output"):]
        self.assertEqual(delay.split("\n")[1:4], ["     - not run"] * 3)

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "chars.rst")
            result = run_script("values_garbled.csv", out)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("values_garbled.csv, line 6", result.stderr)
            self.assertFalse(os.path.exists(out))

    def test_missing_values_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_script("absent.csv", os.path.join(folder, "chars.rst"))
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("absent.csv", result.stderr)


if __name__ == "__main__":
    unittest.main()
