# ============================================================================
#  test_sweep_coils.py    Tests of the coil sweep's edits, parsing and record
# ============================================================================
import importlib.util
import os
import sys
import tempfile
import unittest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "sweep_coils.py")

sys.dont_write_bytecode = True
spec = importlib.util.spec_from_file_location("sweep_coils", SCRIPT)
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

TOP = """\
.subckt rx_open pd out vdd vss
xin    pd i1 vss mderived_in
xchain i1 i2 i3 i4 i5 o1 o2 o3 o4 o5 vdd vss chain
* xl1 sits between o1 and i2
xl1    o1 i2 coil l=10n
xl2    o2 i3 coil l=2.9n
xl3    o3 i4 coil l=2.9n
xl4    o4 i5 coil l=2.2n
xout   o5 out vss mderived_out
.ends rx_open
.subckt rx pd out vdd vss
xrx pd out vdd vss rx_open
.ends rx
"""

COIL = """\
.subckt coil a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*2e9*l/8}
.ends coil
"""

AC_LINE = ("ac tt: well_mv=0.10336, zt_100m=66.199, f_3db=2.4034e+09, zt_peak=66.207, "
           "zt_100mhz_dbohm=66.199, bw_ghz=2.4034, peaking_db=0.00833")
PULSE_LINE = ("pulse tt: baseline=0.86074, top=0.81901, lowest=0.8171, highest=0.86257, "
              "amplitude_mv=41.727, overshoot=4.5877, undershoot=4.3879, overshoot_pct=4.5877")


# ----------------------------------------------------------------------------
#  Coil lines
# ----------------------------------------------------------------------------
class CoilLines(unittest.TestCase):

    def test_four_coils_found(self):
        coils = sweep.find_coils(TOP)
        self.assertEqual(sorted(coils), ["xl1", "xl2", "xl3", "xl4"])
        self.assertEqual(coils["xl1"], ("o1", "i2", 10e-9))
        self.assertAlmostEqual(coils["xl4"][2], 2.2e-9, delta=1e-21)

    def test_scaled_exactly(self):
        scaled = sweep.scale_coils(TOP, 0.4)
        self.assertIn("xl1    o1 i2 coil l=4n\n", scaled)
        self.assertIn("xl2    o2 i3 coil l=1.16n\n", scaled)
        self.assertIn("xl4    o4 i5 coil l=0.88n\n", scaled)
        self.assertIn("xl3    o3 i4 coil l=4.06n\n", sweep.scale_coils(TOP, 1.4))

    def test_scaling_leaves_other_lines(self):
        before = [line for line in TOP.splitlines() if not line.startswith("xl")]
        after = [line for line in sweep.scale_coils(TOP, 1.6).splitlines() if not line.startswith("xl")]
        self.assertEqual(before, after)

    def test_missing_coil_fails(self):
        text = TOP.replace("xl3    o3 i4 coil l=2.9n\n", "")
        with self.assertRaisesRegex(sweep.SweepError, "xl3"):
            sweep.find_coils(text)
        with self.assertRaises(sweep.SweepError):
            sweep.scale_coils(text, 1.2)

    def test_twice_given_coil_fails(self):
        with self.assertRaises(sweep.SweepError):
            sweep.find_coils(TOP + "xl2    o2 i3 coil l=3n\n")

    def test_garbled_value_fails(self):
        with self.assertRaises(sweep.SweepError):
            sweep.find_coils(TOP.replace("l=2.2n", "l=2.2nH"))

    def test_shorted_joins_the_nodes(self):
        shorted = sweep.short_coils(TOP)
        self.assertNotIn("coil l=", shorted)
        self.assertIn("xchain i1 o1 o2 o3 o4 o1 o2 o3 o4 o5 vdd vss chain\n", shorted)
        self.assertIn("xin    pd i1 vss mderived_in\n", shorted)
        self.assertIn("* xl1 sits between o1 and i2\n", shorted)
        self.assertTrue(shorted.endswith("xrx pd out vdd vss rx_open\n.ends rx\n"))

    def test_shorting_a_port_fails(self):
        with self.assertRaises(sweep.SweepError):
            sweep.short_coils(TOP.replace(".subckt rx_open pd out", ".subckt rx_open pd i3 out"))


# ----------------------------------------------------------------------------
#  Coil Q
# ----------------------------------------------------------------------------
class CoilQ(unittest.TestCase):

    def test_designed_q_is_eight(self):
        self.assertAlmostEqual(sweep.coil_q(COIL), 8.0, places=6)
        self.assertAlmostEqual(sweep.series_resistance(COIL, 10e-9), 15.708, places=3)

    def test_edit_doubles_r(self):
        halved = sweep.double_resistance(COIL)
        for inductance in (1e-9, 2.9e-9, 10e-9):
            self.assertAlmostEqual(sweep.series_resistance(halved, inductance)
                                   / sweep.series_resistance(COIL, inductance), 2.0, places=12)
        self.assertAlmostEqual(sweep.coil_q(halved), 4.0, places=6)
        self.assertIn("L1 a m {l}\n", halved)

    def test_plain_value_doubled(self):
        halved = sweep.double_resistance(COIL.replace("{2*3.14159265*2e9*l/8}", "1.5k"))
        self.assertIn("R1 m b 3000\n", halved)

    def test_missing_resistor_fails(self):
        with self.assertRaises(sweep.SweepError):
            sweep.double_resistance(COIL.replace("R1 m b {2*3.14159265*2e9*l/8}\n", ""))

    def test_foreign_expression_fails(self):
        with self.assertRaises(sweep.SweepError):
            sweep.series_resistance(COIL.replace("l/8", "sqrt(l)"), 1e-9)


# ----------------------------------------------------------------------------
#  Figures and curves
# ----------------------------------------------------------------------------
class Figures(unittest.TestCase):

    OUTPUT = "\n".join([AC_LINE, PULSE_LINE, "row bandwidth, met on the schematic: 2.403434 GHz",
                        "Not a sign-off. Schematic of dcr_filter; runs in build/signoff/kokpeak.sim.ac+pulse/spec"])

    def test_figure_line_parsed(self):
        figures = sweep.bench_figures(self.OUTPUT, "ac", "tt")
        found, failures = sweep.wanted_figures(figures, "ac")
        self.assertEqual(found, {"bw_ghz": 2.4034, "zt_100mhz_dbohm": 66.199, "peaking_db": 0.00833})
        self.assertEqual(failures, [])
        found, _ = sweep.wanted_figures(sweep.bench_figures(self.OUTPUT, "pulse", "tt"), "pulse")
        self.assertEqual(found, {"overshoot_pct": 4.5877})

    def test_other_corner_is_not_read(self):
        with self.assertRaises(sweep.SweepError):
            sweep.bench_figures(self.OUTPUT, "ac", "ss_cold")

    def test_missing_figure_is_a_failure(self):
        output = self.OUTPUT.replace(", bw_ghz=2.4034", "")
        found, failures = sweep.wanted_figures(sweep.bench_figures(output, "ac", "tt"), "ac")
        self.assertNotIn("bw_ghz", found)
        self.assertEqual(failures, ["ac: bw_ghz not printed"])

    def test_nan_figure_is_a_failure(self):
        output = self.OUTPUT.replace("overshoot_pct=4.5877", "overshoot_pct=nan")
        _, failures = sweep.wanted_figures(sweep.bench_figures(output, "pulse", "tt"), "pulse")
        self.assertEqual(failures, ["pulse: overshoot_pct not printed"])

    def test_error_line_fails(self):
        output = ("ac tt: ngspice: Error: unknown subckt: xdut.xrx.xl1 l=10n, Simulation interrupted"
                  " due to error! and 1 more; see run.log")
        with self.assertRaises(sweep.SweepError):
            sweep.bench_figures(output, "ac", "tt")

    def test_missed_row_is_no_failure(self):
        missed = "row overshoot, missed on the schematic: 17.94119 % (at most 15) at ff_cold"
        unmeasured = "row bandwidth, not measured: 1 of 1 runs gave no value"
        self.assertTrue(sweep.signoff_ran(0, self.OUTPUT))
        self.assertTrue(sweep.signoff_ran(1, self.OUTPUT + "\n" + missed))
        self.assertFalse(sweep.signoff_ran(1, self.OUTPUT + "\n" + unmeasured))
        self.assertFalse(sweep.signoff_ran(2, self.OUTPUT + "\n" + missed))

    def test_run_folder(self):
        self.assertEqual(str(sweep.run_folder(self.OUTPUT)), "build/signoff/kokpeak.sim.ac+pulse/spec")
        with self.assertRaises(sweep.SweepError):
            sweep.run_folder(AC_LINE)

    def test_curve_normalised_at_100_mhz(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ac_curve.txt")
            with open(path, "w") as f:
                f.write(" frequency zt_db\n 1e7 66.0\n 1e8 66.5\n 1e9 69.5\n 1e10 50.5\n")
            frequency, gain = sweep.normalised(sweep.read_curve(path))
        self.assertEqual(frequency, [1e8, 1e9, 1e10])
        self.assertEqual(gain, [0.0, 3.0, -16.0])

    def test_garbled_curve_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ac_curve.txt")
            with open(path, "w") as f:
                f.write(" frequency zt_db\n 1e7 66.0\n 1e8\n")
            with self.assertRaises(sweep.SweepError):
                sweep.read_curve(path)
            with self.assertRaises(sweep.SweepError):
                sweep.read_curve(os.path.join(folder, "absent.txt"))


# ----------------------------------------------------------------------------
#  Bandwidth extension
# ----------------------------------------------------------------------------
class Extension(unittest.TestCase):

    def test_known_answer(self):
        self.assertAlmostEqual(sweep.extension(2.937, 1.764), 1.665, places=3)
        self.assertEqual(sweep.extension(3.0, 1.5), 2.0)

    def test_unequal_values_in_both_orders(self):
        self.assertEqual(sweep.extension(3.0, 1.5), 2.0)
        self.assertEqual(sweep.extension(1.5, 3.0), 0.5)

    def test_missing_or_garbled_fails(self):
        for bad in (None, float("nan"), float("inf"), 0.0, -2.0, "2.9", True):
            with self.assertRaises(sweep.SweepError):
                sweep.extension(bad, 1.764)
            with self.assertRaises(sweep.SweepError):
                sweep.extension(2.937, bad)

    def make_cases(self):
        cases = []
        for label, bandwidth in (("0.4", 2.0), ("1.0", 3.3), ("1.6", 4.2), ("shorted", 1.5)):
            case = sweep.Case(f"lt_{label}", label, "", "", [1e-9] * 4)
            for corner in sweep.CORNERS:
                case.results[corner] = {"bw_ghz": bandwidth, "zt_100mhz_dbohm": 66.0,
                                        "peaking_db": 0.5, "overshoot_pct": 8.0}
            cases.append(case)
        return cases

    def test_record_prints_each_corner(self):
        lines = sweep.sweep_record(self.make_cases(), "abc1234")
        chosen = [line for line in lines if line.startswith("The chosen coils extend")]
        self.assertEqual(len(chosen), len(sweep.CORNERS))
        self.assertTrue(all("2.20 times" in line for line in chosen))
        figures = lines[lines.index("## tt"):]
        rows = [line.split() for line in figures if line.startswith(("0.4 ", "1.6 "))]
        self.assertEqual([row[-1] for row in rows], ["1.33", "2.80"] * len(sweep.CORNERS))
        self.assertIn("## ff_hot", lines)

    def test_each_corner_opens_one_section_with_its_table(self):
        lines = sweep.sweep_record(self.make_cases(), "abc1234")
        q_lines = sweep.q_record(self.make_cases()[:2], "abc1234")
        for record in (lines, q_lines):
            for corner in sweep.CORNERS:
                self.assertEqual(record.count(f"## {corner}"), 1)
                table = record[record.index(f"## {corner}") + 2:]
                self.assertRegex(table[0], r"^(L_T factor|coil Q)\s+bw_ghz")
                self.assertRegex(table[1], r"^\S+\s+\d+\.\d{3}\s")

    def test_record_with_failed_shorted_chain(self):
        cases = self.make_cases()
        del cases[-1].results["ss_cold"]["bw_ghz"]
        lines = sweep.sweep_record(cases, "abc1234")
        chosen = [line for line in lines if line.startswith("The chosen coils extend")]
        self.assertIn("failed times", chosen[1])
        self.assertIn("2.20 times", chosen[0])


if __name__ == "__main__":
    unittest.main()
