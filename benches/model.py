#!/usr/bin/env python3
# ============================================================================
#  model.py    Real-number model characterised and compared at one corner
# ============================================================================
"""Characterises every stage and the DC-restore loop of the receiver at the
run's corner, writes the model's parameter file, and runs the model in Icarus
and the transistors in ngspice on the same stimuli."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

# ----------------------------------------------------------------------------
#  Settings
# ----------------------------------------------------------------------------
AMBIENTS   = (1e-6, 50e-6, 100e-6)
OP_AMBIENT = AMBIENTS[0]
F_LOW      = 10e6          # conductances and transconductance
F_CAP      = 1e9           # capacitances
STAGES     = 5
MODEL_DIR  = "model"
STEP_PS    = 20.0

# Step for the frequency response: 1 uA on 1 uA ambient, 20 ps edge
STEP_WAVE  = [(0.0, 1e-6), (1e-9, 1e-6), (1.02e-9, 2e-6), (30e-9, 2e-6)]
FREQS      = np.logspace(8, math.log10(20e9), 1200)

# Return and settled top as in the pulse bench: 20 uA, 1 ns, 100 ps edges
PULSE_WAVE = [(0.0, 1e-6), (5e-9, 1e-6), (5.1e-9, 21e-6), (6.0e-9, 21e-6), (6.1e-9, 1e-6),
              (20e-9, 1e-6), (20.1e-9, 21e-6), (26.0e-9, 21e-6), (26.1e-9, 1e-6), (28e-9, 1e-6)]

# Stage output range: 2 mA into the input, then 2 mA out of it
SWING_WAVE = [(0.0, 1e-6), (2e-9, 1e-6), (2.1e-9, 2001e-6), (3.0e-9, 2001e-6), (3.1e-9, 1e-6),
              (12e-9, 1e-6), (12.1e-9, -1999e-6), (13.0e-9, -1999e-6), (13.1e-9, 1e-6), (22e-9, 1e-6)]


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Ranging pulse train
# ----------------------------------------------------------------------------
# Returns of 20 uA and 200 uA in turn on 50 uA of ambient, one each 100 ns,
# each placed at a fixed pseudo-random delay within its slot.
def ranging_wave(length_s, seed=2026):
    generator = np.random.default_rng(seed)
    wave = [(0.0, 50e-6)]
    slot = 0
    while (slot + 1) * 100e-9 <= length_s:
        start = slot * 100e-9 + 10e-9 + generator.uniform(0.0, 60e-9)
        height = 20e-6 if slot % 2 == 0 else 200e-6
        wave += [(start, 50e-6), (start + 0.1e-9, 50e-6 + height),
                 (start + 1.0e-9, 50e-6 + height), (start + 1.1e-9, 50e-6)]
        slot += 1
    wave.append((length_s, 50e-6))
    return wave


# ----------------------------------------------------------------------------
#  Decks
# ----------------------------------------------------------------------------
def receiver_text(root):
    """spice/kokpeak_rx.spice with the cells left to signoff's netlist."""
    lines = []
    with open(os.path.join(root, "spice", "kokpeak_rx.spice")) as handle:
        for line in handle:
            match = re.match(r"\.include\s+(\S+)", line, re.I)
            if match:
                if "build/netlist" in match.group(1):
                    continue
                line = f".include {os.path.join(root, 'spice', match.group(1))}\n"
            lines.append(line)
    return "".join(lines)


def pwl(name, plus, minus, wave):
    points = " ".join(f"{time:.6e} {value:.6e}" for time, value in wave)
    return f"{name} {plus} {minus} pwl({points})"


def run_logged(arguments, workdir, log_name):
    """Runs a simulator, keeps its output in log_name, and returns the output,
    its exit status and the CPU time it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(arguments, capture_output=True, text=True, cwd=workdir)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run.stdout + run.stderr
    with open(os.path.join(workdir, log_name), "w") as handle:
        handle.write(log)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return log, run.returncode, cpu


class Simulator:
    def __init__(self, workdir, header, netlist, root):
        self.workdir = workdir
        self.preamble = [f".include {header}", f".include {netlist}", receiver_text(root),
                         f".include {os.path.join(root, 'benches', 'photodiode.spice')}"]

    def run(self, name, body, expected):
        path = os.path.join(self.workdir, name + ".sp")
        with open(path, "w") as handle:
            handle.write(f"* model bench, {name}\n" + "\n".join(self.preamble + body) + "\n.end\n")
        log, status, cpu = run_logged(["ngspice", "-b", path], self.workdir, name + ".log")
        values = {}
        for line in log.splitlines():
            words = line.split()
            if len(words) >= 3 and words[1] == "=":
                try:
                    values[words[0]] = [float(word) for word in words[2:]]
                except ValueError:
                    pass
        missing = [name_ for name_ in expected if name_ not in values]
        if status != 0 or missing or re.search(r"^\s*error", log, re.I | re.M):
            raise BenchError(f"deck {name} failed (exit {status}, missing {missing[:5]}); "
                             f"see {name}.log")
        return values, cpu


RECEIVER = ["vground vss 0 0", "vsupply vdd vss {vdd}", "xpd junction pd vss photodiode",
            "xdut pd out vdd vss kokpeak_rx", "cload out vss 250f"]


# ----------------------------------------------------------------------------
#  Stage characterisation
# ----------------------------------------------------------------------------
# The chain runs at the receiver's operating point, on the vddc that the chain
# supply sets and with its loops and well bias wired as in kokpeak_rx, but 1 H
# chokes take the place of the coils and 1 uF to a probe source holds every
# stage node at AC ground. Driving one node at a time gives each stage's
# admittance parameters y11, y21, y12 and y22.
#
# vddc is held at AC ground too. Its decoupling does that in the signal band,
# but at 10 MHz, where gm is read, the header's output impedance would
# degenerate the driven stage through the shared supply.
def characterise_stages(sim):
    nodes = [f"i{k}" for k in range(1, STAGES + 1)] + [f"o{k}" for k in range(1, STAGES + 1)]
    body = ["vground vss 0 0", "vsupply vdd vss {vdd}",
            "xchain i1 i2 i3 i4 i5 o1 o2 o3 o4 o5 o1 o2 o3 o4 o5 nw vddc vss tia_chain",
            "xfilter_in i1 sense_in vss dcr_filter", "xfilter_fb o1 sense_fb vss dcr_filter",
            "xota sense_in sense_fb hold vdd vss dcr_ota", "xsink i1 hold vdd vss dcr_sink",
            "xreference lower_start upper_start bias_start lower upper bias vdd vss bias_reference",
            "xstart lower_start upper_start bias_start vss reference_load",
            "xwell nw nw drive vddc lower upper bias vdd vss well_bias", "xsupply vddc drive vdd vss chain_supply",
            f"iambient vss i1 dc {OP_AMBIENT}"]
    body += [f"lchoke{k} o{k} i{k + 1} 1" for k in range(1, STAGES)]
    body.append("chold_vddc vddc vss 1u")
    for node in nodes:
        body += [f"chold_{node} {node} d_{node} 1u", f"vprobe_{node} d_{node} vss dc 0 ac 0"]
    body += [".control", "set num_threads=1", "set numdgt=12", "op",
             "let well_mv = (v(vdd) - v(nw)) * 1e3", "let vddc_v = v(vddc)", "print well_mv vddc_v"]
    expected = ["well_mv", "vddc_v"]
    for k in range(1, STAGES + 1):
        for drive in (f"i{k}", f"o{k}"):
            body.append(f"alter vprobe_{drive} acmag=1")
            for label, freq in (("low", F_LOW), ("cap", F_CAP)):
                body.append(f"ac lin 1 {freq} {freq}")
                for sense in (f"i{k}", f"o{k}"):
                    name = f"y_{k}_{sense[0]}{drive[0]}_{label}"
                    body += [f"let {name}_re = real(-i(vprobe_{sense}))",
                             f"let {name}_im = imag(-i(vprobe_{sense}))", f"print {name}_re {name}_im"]
                    expected += [f"{name}_re", f"{name}_im"]
            body.append(f"alter vprobe_{drive} acmag=0")
    body += [".endc"]
    values, _ = sim.run("stages", body, expected)

    def y(k, pair, label):
        name = f"y_{k}_{pair}_{label}"
        return complex(values[name + "_re"][0], values[name + "_im"][0])

    omega = 2 * math.pi * F_CAP
    stages = {}
    for k in range(1, STAGES + 1):
        g_f = -y(k, "io", "low").real
        c_f = -y(k, "io", "cap").imag / omega
        stages[k] = {
            "g_f": g_f, "c_f": c_f,
            "g_in": y(k, "ii", "low").real - g_f, "c_in": y(k, "ii", "cap").imag / omega - c_f,
            "g_out": y(k, "oo", "low").real - g_f, "c_out": y(k, "oo", "cap").imag / omega - c_f,
            "gm": y(k, "oi", "low").real + g_f,
        }
        # The transconductance, y21 - y12, lags by its phase at F_CAP.
        forward = y(k, "oi", "cap") - y(k, "io", "cap")
        stages[k]["delay"] = -math.atan2(forward.imag, forward.real) / omega
    return stages, values["well_mv"][0], values["vddc_v"][0]


def stage_parameters(stages):
    """Elements of each stage and of each section of equation (2): R_f1 and
    C1 from the stage before a coil, R_f2 and C2 from the stage after it.
    Conductances below 1 nS lie within the probes' rounding and are taken as
    1 nS."""
    def resistance(conductance):
        return 1 / max(conductance, 1e-9)

    params = {"input_r": resistance(stages[1]["g_in"]), "input_c": stages[1]["c_in"],
              "output_r": resistance(stages[STAGES]["g_out"]), "output_c": stages[STAGES]["c_out"]}
    for k in range(1, STAGES + 1):
        stage = stages[k]
        if stage["gm"] <= 0 or stage["g_f"] <= 0 or stage["c_f"] <= 0:
            raise BenchError(f"stage {k} has gm {stage['gm']:.3g}, g_f {stage['g_f']:.3g}, "
                             f"c_f {stage['c_f']:.3g}")
        params[f"stage{k}_gm"] = stage["gm"]
        params[f"stage{k}_rf"] = 1 / stage["g_f"]
        params[f"stage{k}_cf"] = stage["c_f"]
        # a lag below 10 fs is within the probes' rounding
        params[f"stage{k}_delay"] = max(stage["delay"], 1e-14)
    for k in range(1, STAGES):
        params[f"section{k}_rf1"] = resistance(stages[k]["g_out"])
        params[f"section{k}_c1"] = stages[k]["c_out"]
        params[f"section{k}_rf2"] = resistance(stages[k + 1]["g_in"])
        params[f"section{k}_c2"] = stages[k + 1]["c_in"]
    for name, value in params.items():
        if value <= 0:
            raise BenchError(f"{name} is {value:.3g}")
    return params


# ----------------------------------------------------------------------------
#  Coils and half-section capacitors
# ----------------------------------------------------------------------------
# ngspice prints each element's value inside the receiver that the transistor
# runs instantiate, so the model holds exactly the netlist's coils and never a
# copy of them. An inductor or resistor reports its value before its
# multiplier m and a capacitor after it, so the first two are divided by m.
# The MIM capacitor is the kit's subcircuit, whose capacitance is its element c1.
def passive_vectors():
    def coil(path):
        return (f"@l.{path}.l1[inductance] / @l.{path}.l1[m]",
                f"@r.{path}.r1[resistance] / @r.{path}.r1[m]")

    vectors = {}
    for k in range(1, STAGES):
        vectors[f"section{k}_lt"], vectors[f"section{k}_lt_r"] = coil(f"xdut.xrx.xl{k}")
    for side in ("in", "out"):
        for arm in ("series", "shunt"):
            vectors[f"half_{side}_{arm}_l"], vectors[f"half_{side}_{arm}_r"] = \
                coil(f"xdut.xrx.x{side}.x{arm}")
        vectors[f"half_{side}_c"] = f"@c.xdut.xrx.x{side}.xcap.c1[capacitance]"
    return vectors


def receiver_parameters(sim):
    """The coils and capacitors of the receiver, and its chain supply and
    well voltage at the operating point."""
    vectors = passive_vectors()
    # A resistor's multiplier reads 0 until the temperature pass away from
    # 27 C, so the values are read after an operating point.
    body = RECEIVER + [f"ipd vss junction dc {OP_AMBIENT}", ".control", "set num_threads=1",
                       "set numdgt=12", "op"]
    for name, vector in vectors.items():
        body += [f"let {name} = {vector}", f"print {name}"]
    body += ["let vddc_v = v(xdut.xrx.vddc)", "let well_mv = (v(vdd) - v(xdut.nw)) * 1e3",
             "print vddc_v well_mv", ".endc"]
    values, _ = sim.run("coils", body, list(vectors) + ["vddc_v", "well_mv"])
    params = {name: values[name][0] for name in vectors}
    for name, value in params.items():
        if not value > 0:
            raise BenchError(f"{name} reads {value:.3g} in the receiver netlist")
    return params, values["vddc_v"][0], values["well_mv"][0]


# The stage deck wires the chain, its supply and its well by hand, so it must
# find the receiver's own operating point, within 1 mV on each.
def same_operating_point(stage_vddc, stage_well_mv, receiver_vddc, receiver_well_mv):
    if abs(stage_vddc - receiver_vddc) > 1e-3 or abs(stage_well_mv - receiver_well_mv) > 1.0:
        raise BenchError(f"the stages run at vddc {stage_vddc:.4f} V and well {stage_well_mv:.1f} mV, "
                         f"the receiver at {receiver_vddc:.4f} V and {receiver_well_mv:.1f} mV")


# ----------------------------------------------------------------------------
#  DC-restore loop
# ----------------------------------------------------------------------------
# Loop gain by double injection between ota and hold, as in the dcr_loop
# bench, at each ambient. The sink's largest current is read at 1 mA.
def characterise_loop(sim):
    body = ["vground vss 0 0", "vsupply vdd vss {vdd}", "ipd vss junction dc 1u",
            "xpd junction pd vss photodiode",
            "xdut pd out vdd vss o1 o2 o3 o4 o5 o1 o2 o3 o4 o5 ota hold nw nw drive drive kokpeak_rx_open",
            "cload out vss 250f", "vprobe hold ota dc 0 ac 0", "iprobe vss hold dc 0 ac 0",
            ".control", "set num_threads=1", "save v(out) v(ota) v(hold) i(vprobe) @r.xdut.xrx.xsink.xrdeg.rbody[i]"]
    expected = []
    for index, ambient in enumerate(AMBIENTS, start=1):
        body += [f"alter ipd dc = {ambient}", "op",
                 f"let out_{index} = v(out)", f"let sink_{index} = abs(@r.xdut.xrx.xsink.xrdeg.rbody[i])",
                 f"print out_{index} sink_{index}",
                 "alter vprobe acmag = 1", "ac dec 40 1 10meg", "let tv = -v(ota) / v(hold)",
                 "set voltage_run = $curplot", "alter vprobe acmag = 0",
                 "alter iprobe acmag = 1", "ac dec 40 1 10meg", "let ti = i(vprobe) / (1 - i(vprobe))",
                 "let t = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)",
                 "let t_db = db(t)", "alter iprobe acmag = 0",
                 f"let gain_{index} = real(t[0])", f"meas ac unity_{index} when t_db=0 fall=1",
                 f"print gain_{index} unity_{index}"]
        expected += [f"out_{index}", f"sink_{index}", f"gain_{index}", f"unity_{index}"]
    body += ["alter ipd dc = 1m", "op", "let sink_max = abs(@r.xdut.xrx.xsink.xrdeg.rbody[i])", "print sink_max",
             ".endc"]
    expected.append("sink_max")
    values, _ = sim.run("loop", body, expected)
    params = {"op_ambient": OP_AMBIENT, "op_out": values["out_1"][0], "sink_max": values["sink_max"][0]}
    baselines = []
    for index in range(1, len(AMBIENTS) + 1):
        gain = values[f"gain_{index}"][0]
        if gain <= 1:
            raise BenchError(f"DC-restore loop gain {gain:.3g} at {AMBIENTS[index - 1] * 1e6:g} uA")
        params[f"loop{index}_sink"] = values[f"sink_{index}"][0]
        params[f"loop{index}_gain"] = gain
        params[f"loop{index}_unity_hz"] = values[f"unity_{index}"][0]
        baselines.append(values[f"out_{index}"][0])
    return params, baselines


# ----------------------------------------------------------------------------
#  Transient runs of the receiver
# ----------------------------------------------------------------------------
def transient(sim, name, wave, stop, step, nodes=("out",)):
    body = RECEIVER + [pwl("ipd", "vss", "junction", wave), ".control", "set num_threads=1",
                       "save " + " ".join(f"v({node})" for node in nodes),
                       f"tran 1p {stop} 0 {step}", "set wr_singlescale", "set wr_vecnames",
                       f"wrdata {name}_transistors.txt " + " ".join(f"v({node})" for node in nodes),
                       "let done = 1", "print done", ".endc"]
    _, cpu = sim.run(name, body, ["done"])
    data = np.loadtxt(os.path.join(sim.workdir, f"{name}_transistors.txt"), skiprows=1, ndmin=2)
    if data.shape[1] != len(nodes) + 1 or len(data) < 100:
        raise BenchError(f"{name}_transistors.txt holds {data.shape} values")
    return data, cpu


def swing_parameters(sim):
    nodes = ["out"] + [f"xdut.o{k}" for k in range(1, STAGES + 1)]
    data, _ = transient(sim, "swing", SWING_WAVE, "22n", "5p", nodes)
    rest = data[:, 0] < 2e-9
    params = {}
    for k in range(1, STAGES + 1):
        column = data[:, k + 1]
        level = column[rest].mean()
        params[f"stage{k}_swing_up"] = max(column.max() - level, 1e-3)
        params[f"stage{k}_swing_down"] = max(level - column.min(), 1e-3)
    return params


# ----------------------------------------------------------------------------
#  Model runs
# ----------------------------------------------------------------------------
class Model:
    def __init__(self, workdir, root):
        self.workdir = workdir
        self.binary = os.path.join(workdir, "kokpeak_rx.vvp")
        sources = [os.path.join(root, MODEL_DIR, name) for name in ("kokpeak_rx.sv", "kokpeak_rx_tb.sv")]
        run = subprocess.run(["iverilog", "-g2012", "-s", "kokpeak_rx_tb", "-P",
                              f"kokpeak_rx_tb.STEP_PS={STEP_PS}", "-o", self.binary] + sources,
                             capture_output=True, text=True)
        if run.returncode != 0:
            raise BenchError("iverilog failed: " + (run.stdout + run.stderr)[-2000:])

    def run(self, name, wave, stop=None, every=1):
        stimulus = os.path.join(self.workdir, f"{name}_stimulus.txt")
        with open(stimulus, "w") as handle:
            handle.writelines(f"{time:.9e} {value:.9e}\n" for time, value in wave)
        output = os.path.join(self.workdir, f"{name}_model.txt")
        arguments = ["vvp", "-n", self.binary, f"+stimulus={stimulus}", f"+every={every}"]
        if every:
            arguments.append(f"+output={output}")
        if stop is not None:
            arguments.append(f"+stop={stop:.9e}")
        log, status, cpu = run_logged(arguments, self.workdir, f"{name}_model.log")
        if status != 0 or "FATAL" in log or "model_steps" not in log:
            raise BenchError(f"model run {name} failed: " + log[-1500:])
        summary = dict(re.findall(r"^(model_\w+) = (\S+)", log, re.M))
        data = np.loadtxt(output, ndmin=2) if every else None
        return data, {key: float(value) for key, value in summary.items()}, cpu


# ----------------------------------------------------------------------------
#  Figures
# ----------------------------------------------------------------------------
def stimulus_at(wave, times):
    return np.interp(times, [point[0] for point in wave], [point[1] for point in wave])


def frequency_response(times, current, volts, freqs, sample=None):
    """Output over input spectrum of the step's derivatives, which settle to
    zero within the window, so no window function is needed. Both are read
    as straight lines between their points. The input is exactly that, but a
    smooth output sampled every `sample` seconds is seen through the
    triangle of that interpolation, sinc^2(f sample), which is divided out."""
    d_in = np.diff(current)
    d_out = np.diff(volts)
    middle = 0.5 * (times[1:] + times[:-1])
    kernel = np.exp(-2j * np.pi * np.outer(freqs, middle))
    response = (kernel @ d_out) / (kernel @ d_in)
    if sample:
        response = response / np.sinc(freqs * sample) ** 2
    return response


def bandwidth(freqs, response):
    """-3 dB below the 100 MHz level, first fall above 100 MHz, interpolated."""
    level = np.abs(response)
    relative = 20 * np.log10(level / np.interp(1e8, freqs, level))
    below = np.where((freqs > 1e8) & (relative < -3))[0]
    if len(below) == 0:
        raise BenchError("no -3 dB point below 20 GHz")
    i = below[0]
    fraction = (-3 - relative[i - 1]) / (relative[i] - relative[i - 1])
    return math.exp(math.log(freqs[i - 1]) + fraction * (math.log(freqs[i]) - math.log(freqs[i - 1]))), \
        20 * math.log10(np.interp(1e8, freqs, level))


def overshoot(times, volts):
    """As the pulse bench: the larger of overshoot and undershoot, in % of the swing."""
    def between(start, stop):
        return volts[(times >= start) & (times <= stop)]
    baseline = between(2e-9, 5e-9).mean()
    top = between(24e-9, 26e-9).mean()
    lowest = between(5e-9, 16e-9).min()
    highest = between(6.1e-9, 16e-9).max()
    swing = baseline - top
    if swing <= 1e-3:
        raise BenchError(f"the pulse moves the output by {swing * 1e3:.3f} mV")
    return max(100 * (top - lowest) / swing, 100 * (highest - baseline) / swing)


def write_params(path, params, corner):
    with open(path, "w") as handle:
        handle.write(f"# kokpeak_rx.params    written by benches/model.py at corner {corner}\n")
        for name in sorted(params):
            handle.write(f"{name:<20} {params[name]:.9e}\n")


def show(name, value):
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
#  Bench
# ----------------------------------------------------------------------------
def characterise(sim, workdir, corner):
    stages, well_mv, vddc = characterise_stages(sim)
    params = stage_parameters(stages)
    passives, receiver_vddc, receiver_well_mv = receiver_parameters(sim)
    params.update(passives)
    same_operating_point(vddc, well_mv, receiver_vddc, receiver_well_mv)
    loop, baselines = characterise_loop(sim)
    params.update(loop)
    params.update(swing_parameters(sim))
    write_params(os.path.join(workdir, "kokpeak_rx.params"), params, corner)

    show("vddc_v", vddc)
    show("well_mv", well_mv)
    for k in range(1, STAGES + 1):
        show(f"stage{k}_gm_ms", params[f"stage{k}_gm"] * 1e3)
    for k in range(1, STAGES):
        rf1, rf2 = params[f"section{k}_rf1"], params[f"section{k}_rf2"]
        show(f"section{k}_rt_ohm", rf1 * rf2 / (rf1 + rf2))
        show(f"section{k}_c1_ff", params[f"section{k}_c1"] * 1e15)
        show(f"section{k}_c2_ff", params[f"section{k}_c2"] * 1e15)
        show(f"section{k}_lt_nh", params[f"section{k}_lt"] * 1e9)
    for k in range(1, STAGES + 1):
        show(f"stage{k}_rf_ohm", params[f"stage{k}_rf"])
        show(f"stage{k}_cf_ff", params[f"stage{k}_cf"] * 1e15)
        show(f"stage{k}_delay_ps", params[f"stage{k}_delay"] * 1e12)
    for index, ambient in enumerate(AMBIENTS, start=1):
        tag = f"{ambient * 1e6:g}ua"
        show(f"loop_gain_{tag}", params[f"loop{index}_gain"])
        show(f"loop_unity_{tag}_khz", params[f"loop{index}_unity_hz"] / 1e3)
        show(f"sink_{tag}_ua", params[f"loop{index}_sink"] * 1e6)
    show("sink_max_ua", params["sink_max"] * 1e6)
    return baselines


def compare(sim, model):
    # frequency response from the same step
    data, _ = transient(sim, "step", STEP_WAVE, "30n", "2p")
    times, volts = data[:, 0], data[:, 1]
    bw_transistors, zt_transistors = bandwidth(FREQS, frequency_response(
        times, stimulus_at(STEP_WAVE, times), volts, FREQS))
    data, _, _ = model.run("step", STEP_WAVE)
    bw_model, zt_model = bandwidth(FREQS, frequency_response(
        data[:, 0], stimulus_at(STEP_WAVE, data[:, 0]), data[:, 1], FREQS, STEP_PS * 1e-12))
    show("bw_transistors_ghz", bw_transistors / 1e9)
    show("bw_model_ghz", bw_model / 1e9)
    show("bw_error_pct", 100 * abs(bw_model - bw_transistors) / bw_transistors)
    show("zt_transistors_dbohm", zt_transistors)
    show("zt_model_dbohm", zt_model)
    show("zt_error_db", abs(zt_model - zt_transistors))

    # overshoot of the 20 uA return
    data, _ = transient(sim, "pulse", PULSE_WAVE, "28n", "5p")
    over_transistors = overshoot(data[:, 0], data[:, 1])
    data, _, _ = model.run("pulse", PULSE_WAVE)
    over_model = overshoot(data[:, 0], data[:, 1])
    show("overshoot_transistors_pct", over_transistors)
    show("overshoot_model_pct", over_model)
    show("overshoot_error_pct", abs(over_model - over_transistors))


def compare_baselines(model, baselines):
    for ambient, transistors in zip(AMBIENTS, baselines):
        _, summary, _ = model.run(f"ambient_{ambient * 1e6:g}ua", [(0.0, ambient), (2e-9, ambient)], every=0)
        tag = f"{ambient * 1e6:g}ua"
        show(f"baseline_transistors_{tag}_v", transistors)
        show(f"baseline_model_{tag}_v", summary["model_start_v"])
        # 1 uA is the characterisation point, where the error is zero by construction
        show(f"baseline_error_{tag}_mv", round(1e3 * abs(summary["model_start_v"] - transistors), 6))


def speed(sim, model):
    """CPU time of the first microsecond of the ranging train on both, each
    less its own start-up (the kit's models and the operating point for the
    transistors, the parameter file and the discrete matrices for the
    model), and the model over 100 us."""
    first = ranging_wave(1e-6)
    _, cpu_transistors = transient(sim, "ranging", first, "1u", "5p")
    _, cpu_transistors_start = sim.run("ranging_start", RECEIVER + [
        pwl("ipd", "vss", "junction", first), ".control", "set num_threads=1", "op",
        "let done = 1", "print done", ".endc"], ["done"])
    # The model's microsecond is short against its start-up, and CPU times on
    # this machine scatter by a third from run to run, so each is the least
    # of five runs.
    cpu_model_start = min(model.run("ranging_start", first, stop=STEP_PS * 1e-12, every=0)[2]
                          for _ in range(5))
    runs = [model.run("ranging_1us", first, every=0) for _ in range(5)]
    summary = runs[0][1]
    cpu_model = min(run[2] for run in runs)
    long_train = ranging_wave(100e-6)
    _, summary_long, cpu_long = model.run("ranging_100us", long_train, every=0)
    transistors = cpu_transistors - cpu_transistors_start
    stepping = cpu_model - cpu_model_start
    if transistors <= 0 or stepping <= 0:
        raise BenchError(f"CPU times {transistors:.3g} s and {stepping:.3g} s are not positive")
    show("cpu_transistors_start_s", cpu_transistors_start)
    show("cpu_transistors_1us_s", transistors)
    show("cpu_model_start_s", cpu_model_start)
    show("cpu_model_1us_s", stepping)
    show("cpu_ratio", transistors / stepping)
    show("cpu_ratio_with_start", cpu_transistors / cpu_model)
    show("cpu_model_100us_s", cpu_long - cpu_model_start)
    show("model_returns_1us", summary["model_pulses"])
    show("model_returns_100us", summary_long["model_pulses"])
    show("returns_sent_100us", (len(long_train) - 2) // 4)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--speed", action="store_true",
                        help="time the ranging train on both in place of the comparison")
    args = parser.parse_args()
    try:
        header, netlist, workdir = (os.environ[name] for name in
                                    ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        sys.exit(f"model: {error.args[0]} is not set; run this bench through signoff")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    root = os.getcwd()
    try:
        sim = Simulator(workdir, header, netlist, root)
        baselines = characterise(sim, workdir, corner)
        model = Model(workdir, root)
        if args.speed:
            speed(sim, model)
        else:
            compare(sim, model)
            compare_baselines(model, baselines)
    except (BenchError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
