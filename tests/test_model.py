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
import model_channels  # noqa: E402
import pulse_delay  # noqa: E402

CASES   = os.path.join(HERE, "cases", "model")
COILS   = os.path.join(CASES, "coils")
MODEL   = os.path.join(ROOT, "model", "kokpeak_rx.sv")
TB      = os.path.join(ROOT, "model", "kokpeak_rx_tb.sv")
TB2     = os.path.join(ROOT, "model", "kokpeak_rx2_tb.sv")
PARAMS  = os.path.join(CASES, "tt.params")
DELAYS  = os.path.join(CASES, "delay")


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

# ----------------------------------------------------------------------------
#  Channel delay
# ----------------------------------------------------------------------------
# A 20 uA return on 1 uA whose leading edge is half done at 5.05 ns, and
# outputs made of straight lines sampled at their corners too, so that the
# half crossing is known exactly.
RETURN = [(0.0, 1e-6), (5e-9, 1e-6), (5.1e-9, 21e-6), (6e-9, 21e-6), (6.1e-9, 1e-6), (14e-9, 1e-6)]


def dip(lag, swing=0.04, overshoot=0.0, times=None, base=0.85):
    """Output that falls by 'swing' in 100 ps, 'lag' after the stimulus
    leaves its level, and dips a further 'overshoot' times the swing on the
    way."""
    corners = [(0.0, base), (5e-9 + lag, base), (5.1e-9 + lag, base - swing)]
    if overshoot:
        corners += [(5.15e-9 + lag, base - (1 + overshoot) * swing), (5.27e-9 + lag, base - swing)]
    corners += [(6e-9 + lag, base - swing), (6.1e-9 + lag, base), (14e-9, base)]
    if times is None:
        times = np.arange(0.0, 14e-9 + 1e-13, 5e-12)
    times = np.union1d(times, [time for time, _ in corners])
    return times, np.interp(times, [time for time, _ in corners], [volts for _, volts in corners])


class ChannelDelay(unittest.TestCase):
    def measure(self, times, volts, wave=RETURN, start=2e-9, stop=14e-9):
        return pulse_delay.pulse_delay(wave, times, volts, start, stop)

    def test_known_delay(self):
        for lag in (90e-12, 180e-12, 360e-12):
            delay, baseline, excursion = self.measure(*dip(lag))
            self.assertAlmostEqual(delay, lag, delta=1e-15)
            self.assertAlmostEqual(baseline, 0.85, delta=1e-12)
            self.assertAlmostEqual(excursion, -0.04, delta=1e-12)

    def test_uneven_samples(self):
        times = np.sort(np.random.default_rng(7).uniform(0.0, 14e-9, 3000))
        delay, _, _ = self.measure(*dip(180e-12, times=times))
        self.assertAlmostEqual(delay, 180e-12, delta=1e-15)

    def test_half_of_its_own_peak(self):
        # 30 % overshoot puts half the peak at 0.65 of the settled swing, 15 ps later
        delay, _, excursion = self.measure(*dip(180e-12, overshoot=0.3))
        self.assertAlmostEqual(delay, 195e-12, delta=1e-15)
        self.assertAlmostEqual(excursion, -0.052, delta=1e-12)

    def test_trailing_edge_is_not_a_return(self):
        with self.assertRaisesRegex(pulse_delay.DelayError, "no rising pulse"):
            self.measure(*dip(180e-12), start=5.5e-9)

    def test_falling_stimulus(self):
        falling = [(time, 2e-6 - current) for time, current in RETURN]
        with self.assertRaisesRegex(pulse_delay.DelayError, "no rising pulse"):
            self.measure(*dip(180e-12), wave=falling)

    def test_inverted_output(self):
        times, volts = dip(180e-12)
        with self.assertRaisesRegex(pulse_delay.DelayError, "not down"):
            self.measure(times, 1.7 - volts)
        # a small dip ahead of a larger rise
        times, small = dip(100e-12, swing=0.005)
        _, large = dip(180e-12, times=times)
        with self.assertRaisesRegex(pulse_delay.DelayError, "inverted"):
            self.measure(times, small + (0.85 - large))

    def test_no_response(self):
        times = np.linspace(0.0, 14e-9, 100)
        with self.assertRaisesRegex(pulse_delay.DelayError, "not down"):
            self.measure(times, np.full_like(times, 0.85))

    def test_no_baseline(self):
        times, volts = dip(180e-12)
        late = times >= 5e-9
        with self.assertRaisesRegex(pulse_delay.DelayError, "too few output samples"):
            self.measure(times[late], volts[late])

    def test_window_outside_stimulus(self):
        with self.assertRaisesRegex(pulse_delay.DelayError, "outside the stimulus"):
            self.measure(*dip(180e-12), stop=20e-9)

    def test_difference_both_orders(self):
        self.assertAlmostEqual(pulse_delay.difference({"start": 300e-12, "return": 250e-12}), -50e-12)
        self.assertAlmostEqual(pulse_delay.difference({"start": 250e-12, "return": 300e-12}), 50e-12)

    def test_worst_error_both_orders(self):
        model = {"start": 300e-12, "return": 250e-12}
        self.assertEqual(pulse_delay.worst_error(model, {"start": 301e-12, "return": 255e-12})[0], "return")
        self.assertEqual(pulse_delay.worst_error(model, {"start": 305e-12, "return": 251e-12})[0], "start")
        channel, error = pulse_delay.worst_error(model, {"start": 298e-12, "return": 254e-12})
        self.assertEqual(channel, "return")
        self.assertAlmostEqual(error, 4e-12, delta=1e-18)

    def test_channels_must_agree(self):
        with self.assertRaises(pulse_delay.DelayError):
            pulse_delay.worst_error({"start": 1e-10}, {"start": 1e-10, "return": 1e-10})


class DelayFiles(unittest.TestCase):
    """A two-channel output as the two-channel bench writes it, with the
    returns at 5 and 15 ns: the start channel 180 ps late, and the return
    channel 230 ps late with 30 % overshoot, which puts it at 245 ps."""
    COLUMNS = ["out_start", "out_return"]
    WAVES   = {"start": RETURN[:-1] + [(26e-9, 1e-6)],
               "return": [(0.0, 1e-6)] + [(time + 10e-9, current) for time, current in RETURN[1:-1]]
               + [(26e-9, 1e-6)]}
    WINDOWS = {"start": (2e-9, 14.5e-9), "return": (12e-9, 24e-9)}

    def test_known_delays(self):
        times, columns = pulse_delay.read_columns(os.path.join(DELAYS, "good.txt"), self.COLUMNS)
        delays = {channel: pulse_delay.pulse_delay(self.WAVES[channel], times, columns[f"out_{channel}"],
                                                   *self.WINDOWS[channel])[0]
                  for channel in self.WAVES}
        self.assertAlmostEqual(delays["start"], 180e-12, delta=1e-15)
        self.assertAlmostEqual(delays["return"], 245e-12, delta=1e-15)
        self.assertAlmostEqual(pulse_delay.difference(delays), 65e-12, delta=1e-15)

    def test_bad_files(self):
        for name, message in (("missing.txt", "cannot read"), ("garbled.txt", "not a number"),
                              ("nan.txt", "not finite"), ("backwards.txt", "time runs backwards"),
                              ("no_header.txt", "does not name the columns"),
                              ("short.txt", "fewer than two samples"), ("ragged.txt", "2 columns")):
            with self.subTest(name), self.assertRaisesRegex(pulse_delay.DelayError, message):
                pulse_delay.read_columns(os.path.join(DELAYS, name), self.COLUMNS)

    def test_missing_column(self):
        with self.assertRaisesRegex(pulse_delay.DelayError, "no column out_echo"):
            pulse_delay.read_columns(os.path.join(DELAYS, "good.txt"), ["out_start", "out_echo"])


# ----------------------------------------------------------------------------
#  Two-channel testbench
# ----------------------------------------------------------------------------
# The return channel's parameter file has its first coil doubled, so each
# channel must read its own file.
class TwoChannels(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.workdir = tempfile.mkdtemp(prefix="kokpeak_model_")
        params = read_params(PARAMS)
        for name in ("kokpeak_rx.params", "kokpeak_rx_start.params"):
            write_params(os.path.join(cls.workdir, name), params)
        write_params(os.path.join(cls.workdir, "kokpeak_rx_return.params"),
                     dict(params, section1_lt=2 * params["section1_lt"]))
        cls.single = compile_model(cls.workdir, "kokpeak_rx_tb", [TB])
        cls.pair = compile_model(cls.workdir, "kokpeak_rx2_tb", [TB2])

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.workdir)

    def stimulus(self, name, wave):
        path = os.path.join(self.workdir, name)
        with open(path, "w") as handle:
            handle.writelines(f"{time:.9e} {value:.9e}\n" for time, value in wave)
        return path

    def run_pair(self, start, returns, *plusargs):
        return run_vvp(self.workdir, self.pair, f"+stimulus_start={self.stimulus('start.txt', start)}",
                       f"+stimulus_return={self.stimulus('return.txt', returns)}", *plusargs)

    def summary(self, run):
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        return {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)", run.stdout, re.M)}

    def test_start_channel_is_the_single_model(self):
        run = run_vvp(self.workdir, self.single, f"+stimulus={self.stimulus('single.txt', bench.PULSE_WAVE)}",
                      "+output=single.txt")
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        single = np.loadtxt(os.path.join(self.workdir, "single.txt"))
        self.summary(self.run_pair(bench.PULSE_WAVE, bench.PULSE_WAVE, "+output=pair.txt"))
        times, columns = pulse_delay.read_columns(os.path.join(self.workdir, "pair.txt"),
                                                  ["out_start", "out_return"])
        count = min(len(single), len(times))
        self.assertGreater(count, 1000)
        np.testing.assert_array_equal(times[:count], single[:count, 0])
        np.testing.assert_array_equal(columns["out_start"][:count], single[:count, 1])
        self.assertGreater(np.abs(columns["out_return"] - columns["out_start"]).max(), 1e-3)

    def test_crossings_on_the_output(self):
        waves = {"start": bench.PULSE_WAVE, "return": [(time + 3e-9, current) for time, current in
                                                       [(0.0, 1e-6)] + bench.PULSE_WAVE[1:]]}
        summary = self.summary(self.run_pair(waves["start"], waves["return"], "+output=pair.txt",
                                             "+events_start=start_events.txt",
                                             "+events_return=return_events.txt"))
        times, columns = pulse_delay.read_columns(os.path.join(self.workdir, "pair.txt"),
                                                  ["out_start", "out_return"])
        for channel in ("start", "return"):
            volts = columns[f"out_{channel}"]
            level = summary[f"{channel}_first_v"] - 10e-3
            falls = np.nonzero((volts[:-1] >= level) & (volts[1:] < level))[0]
            expected = times[falls] + (level - volts[falls]) / (volts[falls + 1] - volts[falls]) \
                * (times[falls + 1] - times[falls])
            with open(os.path.join(self.workdir, f"{channel}_events.txt")) as handle:
                self.assertEqual(handle.readline().strip(), "crossing_s")
                events = np.loadtxt(handle, ndmin=1)
            self.assertEqual(len(events), 2)
            self.assertEqual(summary[f"{channel}_returns"], 2)
            np.testing.assert_allclose(events, expected, rtol=0, atol=1e-14)
        # the later stimulus sets the end of the run
        self.assertEqual(summary["model_steps"], round(31e-9 / 20e-12))

    def test_pulse_train(self):
        waves = model_channels.ranging_waves(2e-6)
        summary = self.summary(self.run_pair(waves["start"], waves["return"], "+every=0"))
        self.assertEqual(summary["start_returns"], 20)
        self.assertEqual(summary["return_returns"], 20)

    def test_missing_parameter_file(self):
        os.rename(os.path.join(self.workdir, "kokpeak_rx_return.params"),
                  os.path.join(self.workdir, "return.params"))
        try:
            run = self.run_pair(bench.PULSE_WAVE, bench.PULSE_WAVE, "+every=0")
        finally:
            os.rename(os.path.join(self.workdir, "return.params"),
                      os.path.join(self.workdir, "kokpeak_rx_return.params"))
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("cannot open the parameter file kokpeak_rx_return.params", run.stdout + run.stderr)

    def test_missing_stimulus(self):
        run = run_vvp(self.workdir, self.pair, f"+stimulus_start={self.stimulus('start.txt', bench.PULSE_WAVE)}",
                      "+every=0")
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("no +stimulus_return=FILE", run.stdout + run.stderr)

    def test_garbled_stimulus(self):
        path = os.path.join(self.workdir, "garbled.txt")
        with open(path, "w") as handle:
            handle.write("0 1e-6\n1e-9 x2e-6\n")
        run = run_vvp(self.workdir, self.pair, f"+stimulus_start={path}",
                      f"+stimulus_return={self.stimulus('return.txt', bench.PULSE_WAVE)}", "+every=0")
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("expected a time and a current", run.stdout + run.stderr)


# ----------------------------------------------------------------------------
#  Two channels read from the top
# ----------------------------------------------------------------------------
# The pair of receivers of known passives lists its return channel first,
# and that channel's third coil is 5.2 nH. Each channel sits behind 0.4 ohm
# of package and draws 1.8 V over 999.9 ohm, and the start channel's
# reference stand-in 11 Mohm more.
PAIR = os.path.join(COILS, "spice", "kokpeak_rx2.spice")


class PairReader(unittest.TestCase):
    def read(self, top):
        with tempfile.TemporaryDirectory(prefix="kokpeak_model_") as workdir:
            sim = model_channels.PairSimulator(workdir, os.path.join(COILS, "kit.spice"),
                                               os.path.join(COILS, "cells.spice"), COILS, top)
            return model_channels.pair_operating_point(sim)

    def edited(self, workdir, old, new):
        root = os.path.join(workdir, "root")
        shutil.copytree(COILS, root)
        path = os.path.join(root, "spice", "kokpeak_rx2.spice")
        with open(path) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))
        return path

    def test_known_values(self):
        points = self.read(PAIR)
        # The start channel's receiver also carries 11 Mohm through its
        # reference stand-in.
        loads = {"start": 1 / (1 / 1010 + 1 / 100e3 + 1 / 11e6), "return": 1 / (1 / 1010 + 1 / 100e3)}
        answers = {"start": COIL_ANSWERS,
                   "return": dict(COIL_ANSWERS, section3_lt=5.2e-9, section3_lt_r=5.2)}
        for channel, prefix in (("start", "xdut.xlaser"), ("return", "xdut.xecho")):
            supply = 1.8 * loads[channel] / (loads[channel] + 0.4)
            point = points[channel]
            self.assertEqual(point["prefix"], prefix)
            self.assertEqual(sorted(point["passives"]), sorted(COIL_ANSWERS))
            for name, value in answers[channel].items():
                self.assertAlmostEqual(point["passives"][name] / value, 1.0, delta=1e-9, msg=name)
            self.assertAlmostEqual(point["supply_v"], supply, delta=1e-9)
            self.assertAlmostEqual(point["vddc_v"], supply * 100 / 101, delta=1e-9)
            self.assertAlmostEqual(point["well_mv"], supply * 10, delta=1e-6)

    def test_coil_missing_in_one_channel(self):
        with tempfile.TemporaryDirectory(prefix="kokpeak_model_") as workdir:
            top = self.edited(workdir, "xl4    o4 i5 coil l=2.3n\n", "rl4    o4 i5 1\n")
            with self.assertRaisesRegex(bench.BenchError, "no single element l xl4.l1 under xdut.xecho"):
                self.read(top)

    def test_no_channel_at_pd_start(self):
        with tempfile.TemporaryDirectory(prefix="kokpeak_model_") as workdir:
            top = self.edited(workdir, "xlaser pd_start", "xlaser pd_return")
            with self.assertRaisesRegex(bench.BenchError, "0 input coils at pd_start"):
                self.read(top)

    def test_includes_once_without_cells(self):
        text = model_channels.top_text(PAIR)
        self.assertEqual(len(re.findall(r"^\.subckt coil ", text, re.M)), 1)
        self.assertNotIn("bias_reference", text)
        self.assertIn(".subckt kokpeak_rx_echo ", text)

    def test_missing_include(self):
        with tempfile.TemporaryDirectory(prefix="kokpeak_model_") as workdir:
            top = self.edited(workdir, ".include coil.spice", ".include coils.spice")
            with self.assertRaisesRegex(bench.BenchError, "cannot read .*coils.spice"):
                model_channels.top_text(top)


if __name__ == "__main__":
    unittest.main()
