#!/usr/bin/env python3
# ============================================================================
#  test_model.py    Known answers and bad inputs of the real-number model
# ============================================================================
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import ladder_solve  # noqa: E402
import model as bench  # noqa: E402

CASES   = os.path.join(HERE, "cases", "model")
COILS   = os.path.join(CASES, "coils")
MODEL   = os.path.join(ROOT, "model", "kokpeak_rx.sv")
TB      = os.path.join(ROOT, "model", "kokpeak_rx_tb.sv")
PARAMS  = os.path.join(CASES, "tt.params")


def compile_model(workdir, top, extra=(), step_ps=None):
    binary = os.path.join(workdir, top + ".vvp")
    arguments = ["iverilog", "-g2012", "-s", top, "-o", binary]
    if step_ps is not None:
        arguments += ["-P", f"{top}.STEP_PS={step_ps}"]
    arguments += [MODEL] + list(extra)
    run = subprocess.run(arguments, capture_output=True, text=True)
    if run.returncode != 0:
        raise AssertionError(run.stdout + run.stderr)
    return binary


def run_vvp(workdir, binary, *plusargs):
    return subprocess.run(["vvp", "-n", binary] + list(plusargs), capture_output=True, text=True, cwd=workdir)


def read_params(path):
    params = {}
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                name, value = line.split()
                params[name] = float(value)
    return params


# ----------------------------------------------------------------------------
#  Frequency-domain solution of the model's network
# ----------------------------------------------------------------------------
# Nodal admittances of the same elements that the model holds, solved at each
# frequency: an answer that shares no code with the model's time stepping.
def chain_transimpedance(p, f):
    s = 2j * math.pi * f
    nodes = ["j", "i1", "o1", "i2", "o2", "i3", "o3", "i4", "o4", "i5", "o5", "out"]
    index = {name: i for i, name in enumerate(nodes)}
    y = np.zeros((len(nodes), len(nodes)), complex)

    def add(a, b, admittance):
        y[index[a], index[a]] += admittance
        if b is not None:
            y[index[b], index[b]] += admittance
            y[index[a], index[b]] -= admittance
            y[index[b], index[a]] -= admittance

    def coil(name):
        return s * p[name + "_l"] + p[name + "_r"]

    add("j", None, s * 250e-15 + 1 / 10e6)
    add("j", "i1", 1 / (20 + coil("half_in_series")))
    add("i1", None, 1 / (coil("half_in_shunt") + 1 / (s * p["half_in_c"])))
    add("i1", None, 1 / p["input_r"] + s * p["input_c"])
    for k in range(1, 6):
        add(f"i{k}", f"o{k}", 1 / p[f"stage{k}_rf"] + s * p[f"stage{k}_cf"])
        y[index[f"o{k}"], index[f"i{k}"]] += p[f"stage{k}_gm"] / (1 + s * p[f"stage{k}_delay"])
    for k in range(1, 5):
        add(f"o{k}", None, 1 / p[f"section{k}_rf1"] + s * p[f"section{k}_c1"])
        add(f"o{k}", f"i{k + 1}", 1 / (s * p[f"section{k}_lt"] + p[f"section{k}_lt_r"]))
        add(f"i{k + 1}", None, 1 / p[f"section{k}_rf2"] + s * p[f"section{k}_c2"])
    add("o5", None, 1 / p["output_r"] + s * p["output_c"])
    add("o5", None, 1 / (coil("half_out_shunt") + 1 / (s * p["half_out_c"])))
    add("o5", "out", 1 / coil("half_out_series"))
    add("out", None, s * 250e-15)
    current = np.zeros(len(nodes), complex)
    current[index["j"]] = 1
    return np.linalg.solve(y, current)[index["out"]]


# ----------------------------------------------------------------------------
#  Known answers
# ----------------------------------------------------------------------------
class KnownAnswers(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.workdir = tempfile.mkdtemp(prefix="kokpeak_model_")
        shutil.copy(PARAMS, os.path.join(cls.workdir, "kokpeak_rx.params"))
        binary = compile_model(cls.workdir, "section_tb", [os.path.join(CASES, "section_tb.sv")])
        run = run_vvp(cls.workdir, binary)
        if run.returncode != 0 or "FATAL" in run.stdout:
            raise AssertionError(run.stdout + run.stderr)
        cls.lines = {}
        for line in run.stdout.splitlines():
            words = line.split()
            if len(words) >= 2 and words[0] in ("rc_step", "rc_ramp", "rc_dc", "ladder", "step_ps"):
                cls.lines.setdefault(words[0], []).append([float(word) for word in words[1:]])
        cls.step = cls.lines["step_ps"][0][0] * 1e-12

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.workdir)

    def test_rc_step(self):
        tau = 1000.0 * 100e-15
        for n, volts in self.lines["rc_step"]:
            expected = 1e-3 * 1000.0 * (1 - math.exp(-n * self.step / tau))
            self.assertAlmostEqual(volts, expected, delta=1e-9 + 1e-7 * expected)
        self.assertAlmostEqual(self.lines["rc_dc"][0][0], 1000.0, delta=1e-6)

    def test_rc_ramp(self):
        tau = 1000.0 * 100e-15
        for n, volts in self.lines["rc_ramp"]:
            t = n * self.step
            expected = 1e6 * 1000.0 * (t - tau * (1 - math.exp(-t / tau)))
            self.assertAlmostEqual(volts, expected, delta=1e-12 + 1e-7 * expected)

    def test_ladder_bandwidth_against_equation_2(self):
        rf1, c1, lt, rf2, c2 = 500.0, 80e-15, 3e-9, 400.0, 120e-15
        data = np.array(self.lines["ladder"])
        times = data[:, 0] * self.step
        volts = data[:, 1]
        # stage current drawn from C1 rises by 1 mA over the first step
        times = np.concatenate(([0.0], times))
        volts = np.concatenate(([0.0], volts))
        current = -1e-3 * np.clip(times / self.step, 0, 1)
        freqs = np.logspace(8, math.log10(30e9), 3000)
        model_bw, _ = bench.bandwidth(freqs, bench.frequency_response(times, current, volts, freqs))

        # Equation (2) with the coil's series resistance put in series with
        # L_T; without that resistance it is the ladder_solve polynomial.
        r_coil = 2 * math.pi * 2e9 * lt / 8

        def direct(f):
            s = 2j * math.pi * f
            z1 = rf1 / (1 + s * rf1 * c1)
            z2 = rf2 / (1 + s * rf2 * c2)
            return z1 * z2 / (z1 + s * lt + r_coil + z2)

        level = np.abs([direct(f) for f in freqs])
        relative = 20 * np.log10(level / level[0])
        direct_bw = freqs[np.where(relative < -3)[0][0]]
        self.assertAlmostEqual(model_bw / direct_bw, 1.0, delta=0.01)

        # the lossless form is equation (2) as ladder_solve writes it
        r_coil = 0.0
        lossless = ladder_solve.response(c1, c2, rf1, rf2, lt)
        for f in (1e8, 1e9, 3e9, 1e10):
            self.assertAlmostEqual(abs(direct(f)) / abs(direct(1e6)), lossless(f), delta=1e-6)

        # the DC level is R_T with the coil's resistance in the divider, and the
        # sign follows the current drawn from C1
        r_coil = 2 * math.pi * 2e9 * lt / 8
        self.assertAlmostEqual(volts[-1], -1e-3 * rf1 * rf2 / (rf1 + r_coil + rf2), delta=1e-9)


def write_params(path, params):
    with open(path, "w") as handle:
        handle.writelines(f"{name} {value:.9e}\n" for name, value in params.items())


class Chain(unittest.TestCase):
    """The whole model against the frequency-domain solution of its network."""

    def check_chain(self, params):
        freqs = bench.FREQS
        direct = np.array([chain_transimpedance(params, f) for f in freqs])
        direct_bw, direct_zt = bench.bandwidth(freqs, direct)
        with tempfile.TemporaryDirectory(prefix="kokpeak_model_") as workdir:
            write_params(os.path.join(workdir, "kokpeak_rx.params"), params)
            binary = compile_model(workdir, "kokpeak_rx_tb", [TB], step_ps=2.0)
            stimulus = os.path.join(workdir, "step.txt")
            with open(stimulus, "w") as handle:
                handle.writelines(f"{t:.9e} {i:.9e}\n" for t, i in bench.STEP_WAVE)
            run = run_vvp(workdir, binary, f"+stimulus={stimulus}", "+output=out.txt")
            self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
            data = np.loadtxt(os.path.join(workdir, "out.txt"))
        model_bw, model_zt = bench.bandwidth(freqs, bench.frequency_response(
            data[:, 0], bench.stimulus_at(bench.STEP_WAVE, data[:, 0]), data[:, 1], freqs))
        self.assertAlmostEqual(model_bw / direct_bw, 1.0, delta=0.01)
        self.assertAlmostEqual(model_zt, direct_zt, delta=0.05)
        # inverting: more photocurrent takes the output down
        self.assertLess(data[-1, 1], data[0, 1])
        return model_bw

    def test_chain_bandwidth_and_transimpedance(self):
        self.check_chain(read_params(PARAMS))

    def test_coils_from_the_parameter_file(self):
        # The third coil with its digits swapped, 9.2 nH for 2.9 nH, and the
        # half-sections' arms swapped; the model must follow each.
        params = read_params(PARAMS)
        bandwidth = self.check_chain(params)
        swapped = dict(params, section3_lt=9.2e-9, section3_lt_r=params["section3_lt_r"] * 9.2 / 2.9)
        self.assertGreater(abs(self.check_chain(swapped) / bandwidth - 1), 0.02)
        arms = dict(params)
        for side in ("in", "out"):
            for unit in ("l", "r"):
                arms[f"half_{side}_series_{unit}"] = params[f"half_{side}_shunt_{unit}"]
                arms[f"half_{side}_shunt_{unit}"] = params[f"half_{side}_series_{unit}"]
        self.check_chain(arms)


# ----------------------------------------------------------------------------
#  Bad parameter files
# ----------------------------------------------------------------------------
class ParameterFile(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.workdir = tempfile.mkdtemp(prefix="kokpeak_model_")
        cls.binary = compile_model(cls.workdir, "kokpeak_rx_tb", [TB])
        cls.stimulus = os.path.join(cls.workdir, "flat.txt")
        with open(cls.stimulus, "w") as handle:
            handle.write("0 1e-6\n1e-10 1e-6\n")
        with open(PARAMS) as handle:
            cls.good = handle.read().splitlines()

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.workdir)

    def run_with(self, lines):
        path = os.path.join(self.workdir, "kokpeak_rx.params")
        if os.path.exists(path):
            os.remove(path)
        if lines is not None:
            with open(path, "w") as handle:
                handle.write("\n".join(lines) + "\n")
        return run_vvp(self.workdir, self.binary, f"+stimulus={self.stimulus}", "+every=0")

    def assert_fails(self, lines, message):
        run = self.run_with(lines)
        self.assertNotEqual(run.returncode, 0, run.stdout)
        self.assertIn("FATAL", run.stdout + run.stderr)
        self.assertIn(message, run.stdout + run.stderr)

    def test_good_file_runs(self):
        run = self.run_with(self.good)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertIn("model_steps", run.stdout)

    def test_missing_file(self):
        self.assert_fails(None, "cannot open the parameter file")

    def test_missing_parameter(self):
        lines = [line for line in self.good if not line.startswith("stage3_gm")]
        self.assert_fails(lines, "parameter stage3_gm is missing")

    def test_garbled_value(self):
        lines = [("stage2_gm  x9.1e-3" if line.startswith("stage2_gm") else line) for line in self.good]
        self.assert_fails(lines, "expected a name and a number")

    def test_trailing_text(self):
        lines = [(line + " mS" if line.startswith("stage2_gm") else line) for line in self.good]
        self.assert_fails(lines, "expected a name and a number")

    def test_unknown_name(self):
        self.assert_fails(self.good + ["stage6_gm 1e-3"], "unknown parameter stage6_gm")

    def test_twice(self):
        self.assert_fails(self.good + [line for line in self.good if line.startswith("input_c")],
                          "given twice")

    def test_negative_capacitance(self):
        lines = [("section2_c1 -9e-14" if line.startswith("section2_c1") else line) for line in self.good]
        self.assert_fails(lines, "must be positive")

    def test_missing_coil(self):
        lines = [line for line in self.good if not line.startswith("section3_lt ")]
        self.assert_fails(lines, "parameter section3_lt is missing")

    def test_missing_half_section_coil(self):
        lines = [line for line in self.good if not line.startswith("half_out_shunt_r")]
        self.assert_fails(lines, "parameter half_out_shunt_r is missing")

    def test_garbled_coil(self):
        lines = [("half_in_series_l 1.19n" if line.startswith("half_in_series_l") else line)
                 for line in self.good]
        self.assert_fails(lines, "expected a name and a number")

    def test_coil_twice(self):
        self.assert_fails(self.good + ["section2_lt_r 4.6"], "parameter section2_lt_r given twice")

    def test_zero_coil(self):
        lines = [("section4_lt 0" if line.startswith("section4_lt ") else line) for line in self.good]
        self.assert_fails(lines, "must be positive")


# ----------------------------------------------------------------------------
#  Coils read from the netlist
# ----------------------------------------------------------------------------
# ngspice reads a receiver of known passives at -20 C: coils of 1 ohm per nH,
# a MIM stand-in of 1 fF/um2, and m = 2 on xl2 and on the output capacitor.
COIL_ANSWERS = {
    "section1_lt": 11e-9,       "section1_lt_r": 11.0,
    "section2_lt": 1.55e-9,     "section2_lt_r": 1.55,
    "section3_lt": 4.7e-9,      "section3_lt_r": 4.7,
    "section4_lt": 2.3e-9,      "section4_lt_r": 2.3,
    "half_in_series_l": 1.3e-9,  "half_in_series_r": 1.3,
    "half_in_shunt_l": 2.5e-9,   "half_in_shunt_r": 2.5,
    "half_in_c": 30e-15,
    "half_out_series_l": 0.9e-9, "half_out_series_r": 0.9,
    "half_out_shunt_l": 1.7e-9,  "half_out_shunt_r": 1.7,
    "half_out_c": 56e-15,
}


class CoilReader(unittest.TestCase):
    def read(self, root):
        with tempfile.TemporaryDirectory(prefix="kokpeak_model_") as workdir:
            sim = bench.Simulator(workdir, os.path.join(COILS, "kit.spice"),
                                  os.path.join(COILS, "cells.spice"), root)
            return bench.receiver_parameters(sim)

    def edited_root(self, workdir, name, old, new):
        root = os.path.join(workdir, "root")
        shutil.copytree(COILS, root)
        path = os.path.join(root, "spice", name)
        with open(path) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))
        return root

    def test_known_values(self):
        params, vddc, well_mv = self.read(COILS)
        self.assertEqual(sorted(params), sorted(COIL_ANSWERS))
        for name, value in COIL_ANSWERS.items():
            self.assertAlmostEqual(params[name] / value, 1.0, delta=1e-9, msg=name)
        self.assertAlmostEqual(vddc, 1.8 * 100 / 101, delta=1e-9)
        self.assertAlmostEqual(well_mv, 18.0, delta=1e-6)

    def test_names_match_the_model(self):
        with open(MODEL) as handle:
            text = handle.read()
        for name in COIL_ANSWERS:
            pattern = re.sub(r"[1-4]", "%0d", name, count=1) if name.startswith("section") else name
            self.assertIn(f'"{pattern}"', text, name)

    def test_missing_coil(self):
        with tempfile.TemporaryDirectory(prefix="kokpeak_model_") as workdir:
            root = self.edited_root(workdir, "kokpeak_channel.spice", "xl4    o4 i5 coil l=2.3n\n",
                                    "rl4    o4 i5 1\n")
            with self.assertRaisesRegex(bench.BenchError, "deck coils failed"):
                self.read(root)

    def test_garbled_coil(self):
        with tempfile.TemporaryDirectory(prefix="kokpeak_model_") as workdir:
            root = self.edited_root(workdir, "mderived_in.spice", "l=2.5n", "l=x2.5n")
            with self.assertRaisesRegex(bench.BenchError, "deck coils failed"):
                self.read(root)


class OperatingPoint(unittest.TestCase):
    def test_within_a_millivolt(self):
        bench.same_operating_point(1.7000, 120.0, 1.7009, 120.9)
        bench.same_operating_point(1.7009, 120.9, 1.7000, 120.0)

    def test_supply_apart(self):
        for stage, receiver in ((1.700, 1.702), (1.702, 1.700)):
            with self.assertRaises(bench.BenchError):
                bench.same_operating_point(stage, 120.0, receiver, 120.0)

    def test_well_apart(self):
        for stage, receiver in ((0.0, 2.0), (2.0, 0.0)):
            with self.assertRaises(bench.BenchError):
                bench.same_operating_point(1.7, stage, 1.7, receiver)


if __name__ == "__main__":
    unittest.main()
