#!/usr/bin/env python3
# ============================================================================
#  test_model.py    Known answers and bad inputs of the real-number model
# ============================================================================
import math
import os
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
def coil(l, s):
    return s * l + 2 * math.pi * 2e9 * l / 8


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

    add("j", None, s * 250e-15 + 1 / 10e6)
    add("j", "i1", 1 / (20 + coil(1.19e-9, s)))
    add("i1", None, 1 / (coil(2.12e-9, s) + 1 / (s * p["half_in_c"])))
    add("i1", None, 1 / p["input_r"] + s * p["input_c"])
    coils = [10e-9, 2.9e-9, 2.9e-9, 2.2e-9]
    for k in range(1, 6):
        add(f"i{k}", f"o{k}", 1 / p[f"stage{k}_rf"] + s * p[f"stage{k}_cf"])
        y[index[f"o{k}"], index[f"i{k}"]] += p[f"stage{k}_gm"] / (1 + s * p[f"stage{k}_delay"])
    for k in range(1, 5):
        add(f"o{k}", None, 1 / p[f"section{k}_rf1"] + s * p[f"section{k}_c1"])
        add(f"o{k}", f"i{k + 1}", 1 / coil(coils[k - 1], s))
        add(f"i{k + 1}", None, 1 / p[f"section{k}_rf2"] + s * p[f"section{k}_c2"])
    add("o5", None, 1 / p["output_r"] + s * p["output_c"])
    add("o5", None, 1 / (coil(1.49e-9, s) + 1 / (s * p["half_out_c"])))
    add("o5", "out", 1 / coil(0.836e-9, s))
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


class Chain(unittest.TestCase):
    """The whole model against the frequency-domain solution of its network."""

    def test_chain_bandwidth_and_transimpedance(self):
        params = read_params(PARAMS)
        freqs = bench.FREQS
        direct = np.array([chain_transimpedance(params, f) for f in freqs])
        direct_bw, direct_zt = bench.bandwidth(freqs, direct)
        with tempfile.TemporaryDirectory(prefix="kokpeak_model_") as workdir:
            shutil.copy(PARAMS, os.path.join(workdir, "kokpeak_rx.params"))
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


if __name__ == "__main__":
    unittest.main()
