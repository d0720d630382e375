# ============================================================================
#  test_ladder_solve.py    Tests of the inter-stage ladder solve
# ============================================================================
import importlib.util
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "ladder_solve.py")

spec = importlib.util.spec_from_file_location("ladder_solve", SCRIPT)
ladder = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ladder)


# ----------------------------------------------------------------------------
#  Known answers
# ----------------------------------------------------------------------------
class KnownAnswers(unittest.TestCase):

    def test_equal_halves_give_two_r_squared_c(self):
        # With R_f1 = R_f2 = R and C1 = C2 = C, b1^2 = 2 b2 holds at L_T = 2 R^2 C.
        lt, flat = ladder.solve_lt(100e-15, 100e-15, 100.0, 100.0)
        self.assertTrue(flat)
        self.assertAlmostEqual(lt / 2e-9, 1.0, places=6)

    def test_solution_is_flat_to_second_order(self):
        c1, c2, rf1, rf2 = 54e-15, 80e-15, 430.0, 4900.0
        lt, flat = ladder.solve_lt(c1, c2, rf1, rf2)
        rt = rf1 * rf2 / (rf1 + rf2)
        b1 = (c1 + c2) * rt + lt / (rf1 + rf2)
        b2 = rt * lt * (c2 / rf1 + c1 / rf2)
        self.assertTrue(flat)
        self.assertAlmostEqual(b1 * b1 / (2 * b2), 1.0, places=9)

    def test_no_coil_is_the_rc_pole(self):
        # 50 ohm against 200 fF: 15.915 GHz.
        f3 = ladder.bandwidth(100e-15, 100e-15, 100.0, 100.0, 0.0)
        self.assertAlmostEqual(f3 / 15.915e9, 1.0, places=3)

    def test_equal_halves_are_butterworth(self):
        # 1 + 2x + 2x^2 + x^3 with x = s R C: flat, with its corner at the RC pole.
        lt, _ = ladder.solve_lt(100e-15, 100e-15, 100.0, 100.0)
        self.assertAlmostEqual(ladder.bandwidth(100e-15, 100e-15, 100.0, 100.0, lt) / 15.915e9, 1.0, places=3)
        self.assertLess(ladder.peaking_db(100e-15, 100e-15, 100.0, 100.0, lt), 0.01)

    def test_half_coil_returns_to_unity_at_the_rc_pole(self):
        # L_T = R^2 C: |1 + 1.5x + x^2 + 0.5x^3| is exactly 1 at x = j.
        lt, _ = ladder.solve_lt(100e-15, 100e-15, 100.0, 100.0)
        gain = ladder.response(100e-15, 100e-15, 100.0, 100.0, lt / 2)
        self.assertAlmostEqual(gain(1 / (2 * math.pi * 100.0 * 100e-15)), 1.0, places=9)
        wide = ladder.bandwidth(100e-15, 100e-15, 100.0, 100.0, lt / 2)
        self.assertGreater(wide, 1.2 * ladder.bandwidth(100e-15, 100e-15, 100.0, 100.0, lt))

    def test_unequal_halves_widen(self):
        # A weak driver against a high-impedance input: the coil about doubles the corner.
        args = (54e-15, 80e-15, 430.0, 4900.0)
        lt, _ = ladder.solve_lt(*args)
        ratio = ladder.bandwidth(*args, lt) / ladder.bandwidth(*args, 0.0)
        self.assertGreater(ratio, 1.8)
        self.assertLess(ratio, 2.3)


# ----------------------------------------------------------------------------
#  Inputs that must fail
# ----------------------------------------------------------------------------
class BadInputs(unittest.TestCase):

    def run_script(self, *args):
        return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, cwd=ROOT)

    def test_missing_netlist_fails(self):
        result = self.run_script("build/netlist/absent.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("L_T_nH", result.stdout)

    def test_unknown_corner_fails(self):
        result = self.run_script("--corner", "nokit_corner")
        self.assertNotEqual(result.returncode, 0)

    def test_garbled_deck_fails(self):
        with tempfile.TemporaryDirectory() as workdir:
            with self.assertRaises(SystemExit) as stop:
                ladder.simulate("* garbled\nxbroken a b nosuchcell\n.end\n", workdir, "A")
            self.assertNotEqual(stop.exception.code, 0)


# ----------------------------------------------------------------------------
#  The chain's supply and well
# ----------------------------------------------------------------------------
WELL_TODAY = """.subckt well_bias nw drive vdd vss
m1 drive nw vss vss nfet
.ends
"""
WELL_SPLIT = """.subckt well_bias nw pull drive
+ vddc vdd vss
m1 pull nw vss vss nfet
.ends
"""
SUPPLY = """.subckt chain_supply vddc drive vdd vss
m1 vddc drive vdd vdd pfet
.ends
"""
WELL_CHANNEL = """.subckt well_bias nw pull drive vddc lower upper bias vdd vss
m1 pull nw vss vss nfet
.ends
"""
REFERENCE = """.subckt bias_reference lower_start upper_start bias_start lower_return
+ upper_return bias_return vdd vss
m1 lower_return vss vdd vdd pfet
.ends
"""


class SupplyLines(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def netlist(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as f:
            f.write(text)
        return path

    def test_chain_on_vdd_by_default(self):
        lines = ladder.supply_lines()
        self.assertIn("vwell nw vdd 0", lines)
        self.assertIn("vchain vddc vdd 0", lines)
        self.assertEqual(lines[-1], "vsense vddc chain_vdd 0")

    def test_ideal_chain_supply(self):
        lines = ladder.supply_lines(vddc=1.6953)
        self.assertIn("vchain vddc 0 1.6953", lines)
        self.assertNotIn("vchain vddc vdd 0", lines)
        text = ladder.deck("* header", "chain.spice", "A", vddc=1.6953)
        self.assertIn(" nw chain_vdd 0 tia_chain", text)
        self.assertIn("echo supply = $&supply_v $&supply_a", text)

    def test_well_bias_of_today(self):
        well = self.netlist("well.spice", WELL_TODAY)
        lines = ladder.supply_lines(well, vddc=1.77)
        self.assertIn("xwell nw nw vdd 0 well_bias", lines)
        self.assertIn("vchain vddc 0 1.77", lines)

    def test_well_bias_with_chain_supply(self):
        well = self.netlist("well.spice", WELL_SPLIT)
        supply = self.netlist("supply.spice", SUPPLY)
        lines = ladder.supply_lines(well, supply)
        self.assertIn("xwell nw nw drive vddc vdd 0 well_bias", lines)
        self.assertIn("xsupply vddc drive vdd 0 chain_supply", lines)
        self.assertFalse(any(line.startswith(("vchain", "rdrive")) for line in lines))

    def test_split_well_without_chain_supply_loads_drive(self):
        well = self.netlist("well.spice", WELL_SPLIT)
        lines = ladder.supply_lines(well, vddc=1.7)
        self.assertIn("rdrive drive 0 1g", lines)
        self.assertIn("vchain vddc 0 1.7", lines)

    def test_chain_supply_needs_the_split_well(self):
        supply = self.netlist("supply.spice", SUPPLY)
        with self.assertRaises(ladder.DeckError):
            ladder.supply_lines(self.netlist("well.spice", WELL_TODAY), supply)
        with self.assertRaises(ladder.DeckError):
            ladder.supply_lines(None, supply)

    def test_channel_well_takes_the_reference(self):
        well = self.netlist("well.spice", WELL_CHANNEL)
        reference = self.netlist("reference.spice", REFERENCE)
        supply = self.netlist("supply.spice", SUPPLY)
        lines = ladder.supply_lines(well, supply, reference=reference)
        self.assertIn("xreference 0 0 0 ref_lower ref_upper ref_bias vdd 0 bias_reference", lines)
        self.assertIn("xwell nw nw drive vddc ref_lower ref_upper ref_bias vdd 0 well_bias", lines)
        self.assertIn("xsupply vddc drive vdd 0 chain_supply", lines)
        self.assertLess(lines.index(f".include {reference}"), lines.index(f".include {well}"))

    def test_channel_well_needs_the_reference(self):
        well = self.netlist("well.spice", WELL_CHANNEL)
        with self.assertRaisesRegex(ladder.DeckError, "bias_reference"):
            ladder.supply_lines(well, vddc=1.7)

    def test_reference_without_its_ports_fails(self):
        reference = self.netlist("reference.spice", REFERENCE)
        with self.assertRaisesRegex(ladder.DeckError, "takes no reference currents"):
            ladder.supply_lines(self.netlist("well.spice", WELL_SPLIT), vddc=1.7, reference=reference)
        partial = self.netlist("partial.spice", WELL_CHANNEL.replace(" bias vdd", " vdd"))
        with self.assertRaisesRegex(ladder.DeckError, "only lower, upper"):
            ladder.supply_lines(partial, vddc=1.7, reference=reference)

    def test_garbled_reference_fails(self):
        well = self.netlist("well.spice", WELL_CHANNEL)
        with self.assertRaises(ladder.DeckError):
            ladder.supply_lines(well, vddc=1.7, reference=self.netlist("reference.spice", SUPPLY))
        renamed = self.netlist("renamed.spice", REFERENCE.replace("bias_return", "bias_out"))
        with self.assertRaisesRegex(ladder.DeckError, "bias_out"):
            ladder.supply_lines(well, vddc=1.7, reference=renamed)

    def test_netlist_and_voltage_together_fail(self):
        well = self.netlist("well.spice", WELL_SPLIT)
        supply = self.netlist("supply.spice", SUPPLY)
        with self.assertRaises(ladder.DeckError):
            ladder.supply_lines(well, supply, 1.7)

    def test_unknown_port_fails(self):
        well = self.netlist("well.spice", WELL_TODAY.replace("nw drive vdd vss", "nw drive enable vdd vss"))
        with self.assertRaisesRegex(ladder.DeckError, "enable"):
            ladder.supply_lines(well)

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(ladder.DeckError):
            ladder.supply_lines(self.netlist("well.spice", SUPPLY))
        with self.assertRaises(ladder.DeckError):
            ladder.supply_lines(os.path.join(self.folder.name, "absent.spice"))


class SupplyOptions(unittest.TestCase):

    def run_script(self, *args):
        return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True, cwd=ROOT)

    def test_vddc_above_vdd_fails(self):
        result = self.run_script("--corner", "ss_cold", "--vddc", "1.75")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("vddc", result.stderr)
        self.assertNotIn("L_T_nH", result.stdout)

    def test_garbled_vddc_fails(self):
        for value in ("1.7V", "-0.2", "0"):
            result = self.run_script("--vddc", value)
            self.assertNotEqual(result.returncode, 0, value)
            self.assertNotIn("L_T_nH", result.stdout)

    def test_netlist_and_voltage_together_fail(self):
        result = self.run_script("--vddc", "1.7", "--supply", "build/netlist/chain_supply.spice")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_supply_netlist_fails(self):
        result = self.run_script("--supply", "build/netlist/absent.spice")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_reference_netlist_fails(self):
        result = self.run_script("--reference", "build/netlist/absent.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("L_T_nH", result.stdout)


if __name__ == "__main__":
    unittest.main()
