#!/usr/bin/env python3
# ============================================================================
#  model_channels.py    Two-channel model against kokpeak_rx2 at one corner
# ============================================================================
"""Characterises the start and return channels of kokpeak_rx2 each on its
own supply, runs two instances of the real-number model on their own
parameter files in Icarus and the two-channel top in ngspice on the same
returns, and prints the delay of each channel and their difference."""
import argparse
import os
import re
import subprocess
import sys

import model as single
import pulse_delay
from model import BenchError, show

# ----------------------------------------------------------------------------
#  Settings
# ----------------------------------------------------------------------------
CHANNELS  = ("start", "return")
TOP       = os.path.join("spice", "kokpeak_rx2.spice")
PARAMS    = "kokpeak_rx_{channel}.params"
PACKAGE_L = "1n"
PACKAGE_R = "0.2"

# A 20 uA, 1 ns return with 100 ps edges on 1 uA of ambient, on the start
# channel at 5 ns and on the return channel at 15 ns, as the pulse bench.
# Each delay is read within its own window, which closes before the other
# channel's return.
AMBIENT = 1e-6
STOP_S  = 26e-9


def return_wave(at):
    return [(0.0, AMBIENT), (at, AMBIENT), (at + 0.1e-9, AMBIENT + 20e-6),
            (at + 1.0e-9, AMBIENT + 20e-6), (at + 1.1e-9, AMBIENT), (STOP_S, AMBIENT)]


WAVES   = {"start": return_wave(5e-9), "return": return_wave(15e-9)}
WINDOWS = {"start": (2e-9, 14.5e-9), "return": (12e-9, 26e-9)}


# ----------------------------------------------------------------------------
#  Ranging pulse train on two channels
# ----------------------------------------------------------------------------
# The start channel sees a 200 uA laser sample 5 ns into each 100 ns slot on
# 1 uA of ambient, and the return channel the echoes of the single-channel
# train, 20 uA and 200 uA in turn on 50 uA, 10 to 70 ns into the slot.
def ranging_waves(length_s):
    wave = [(0.0, AMBIENT)]
    slot = 0
    while (slot + 1) * 100e-9 <= length_s:
        fire = slot * 100e-9 + 5e-9
        wave += [(fire, AMBIENT), (fire + 0.1e-9, AMBIENT + 200e-6),
                 (fire + 1.0e-9, AMBIENT + 200e-6), (fire + 1.1e-9, AMBIENT)]
        slot += 1
    wave.append((length_s, AMBIENT))
    return {"start": wave, "return": single.ranging_wave(length_s)}


# ----------------------------------------------------------------------------
#  Two-channel top
# ----------------------------------------------------------------------------
def top_text(path, seen=None):
    """The top with its own includes written in place, each file once, and
    the cells left to signoff's netlist."""
    seen = set() if seen is None else seen
    path = os.path.realpath(path)
    if path in seen:
        return ""
    seen.add(path)
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    text = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            name = match.group(1).strip("'\"")
            if "build/netlist" not in name:
                text.append(top_text(os.path.join(os.path.dirname(path), name), seen))
            continue
        text.append(line)
    return "".join(text)


def bench_lines():
    lines = ["vground board_vss 0 0", "vsupply board_vdd board_vss {vdd}"]
    for channel in CHANNELS:
        lines += [f"lvdd_{channel} board_vdd package_vdd_{channel} {PACKAGE_L}",
                  f"rvdd_{channel} package_vdd_{channel} vdd_{channel} {PACKAGE_R}",
                  f"lvss_{channel} vss_{channel} package_vss_{channel} {PACKAGE_L}",
                  f"rvss_{channel} package_vss_{channel} board_vss {PACKAGE_R}",
                  f"xpd_{channel} junction_{channel} pd_{channel} vss_{channel} photodiode",
                  f"cload_{channel} out_{channel} vss_{channel} 250f"]
    lines.append("xdut pd_start pd_return out_start out_return vdd_start vss_start "
                 "vdd_return vss_return kokpeak_rx2")
    return lines


class PairSimulator(single.Simulator):
    def __init__(self, workdir, header, netlist, root, top):
        self.workdir = workdir
        self.preamble = [f".include {header}", f".include {netlist}", top_text(top),
                         f".include {os.path.join(root, 'benches', 'photodiode.spice')}"]


# Each channel is characterised by the decks of the single-channel bench on
# the supply that it sees on chip, behind its own pads.
class ChannelSimulator(single.Simulator):
    def __init__(self, workdir, header, netlist, root, supply):
        super().__init__(workdir, header, netlist, root)
        self.supply = supply

    def run(self, name, body, expected):
        body = [line.replace("{vdd}", f"{self.supply:.9g}") for line in body]
        return super().run(name, body, expected)


# ----------------------------------------------------------------------------
#  Channels inside the top
# ----------------------------------------------------------------------------
# The expanded netlist names every element and node by its path. Each
# channel is the instance that holds the input coil at its own pd, and each
# element that the single-channel bench reads is found in it by the
# shortest end of its path that is unique there.
def expanded_netlist(sim):
    body = bench_lines() + [f"ipd_{channel} vss_{channel} junction_{channel} dc {AMBIENT}"
                            for channel in CHANNELS]
    # batch mode fails a deck without an analysis
    body += [".control", "set num_threads=1", "listing e", "op", "let done = 1", "print done", ".endc"]
    sim.run("listing", body, ["done"])
    with open(os.path.join(sim.workdir, "listing.log")) as handle:
        log = handle.read()
    elements = {}
    for match in re.finditer(r"^\s*\d+ : ([a-z]\.\S+)\s+(.*)$", log, re.M):
        words = [word for word in match.group(2).split() if "=" not in word]
        elements[match.group(1)] = [word for word in words if not re.match(r"^[-+.\d]", word)]
    if not elements:
        raise BenchError("the expanded netlist lists no elements; see listing.log")
    return elements


def channel_prefixes(elements, input_coil):
    """Path of each channel's instance, where the paths of the input coils at
    pd_start and pd_return part."""
    tail = input_coil.split(".")[-3:]
    found = {}
    for channel in CHANNELS:
        coils = [name for name, nodes in elements.items()
                 if name.split(".")[-3:] == tail and f"pd_{channel}" in nodes]
        if len(coils) != 1:
            raise BenchError(f"{len(coils)} input coils at pd_{channel} in kokpeak_rx2")
        found[channel] = coils[0].split(".")
    start, other = found["start"], found["return"]
    depth = next((i for i, (a, b) in enumerate(zip(start, other)) if a != b), None)
    if depth is None:
        raise BenchError("both channels share one input coil")
    return {channel: ".".join(found[channel][1:depth + 1]) for channel in CHANNELS}


def find_in_channel(names, prefix, path, what):
    parts = path.split(".")
    inside = [name for name in names if name.startswith(prefix + ".")]
    for length in range(2, len(parts) + 1):
        tail = "." + ".".join(parts[-length:])
        matches = [name for name in inside if name.endswith(tail)]
        if len(matches) == 1:
            return matches[0]
        if not matches:
            break
    raise BenchError(f"no single {what} {'.'.join(parts[-2:])} under {prefix}")


def channel_vectors(elements, prefix):
    """The single-channel bench's passive vectors, pointed at one channel."""
    vectors = {}
    for name, vector in single.passive_vectors().items():
        def moved(match):
            kind, path = match.group(1), match.group(2)
            found = find_in_channel([element[2:] for element in elements if element[0] == kind],
                                    prefix, path, f"element {kind}")
            return f"@{kind}.{found}["
        vectors[name] = re.sub(r"@([lrc])\.([\w.]+)\[", moved, vector)
    return vectors


def channel_nodes(elements, prefix):
    nodes = {node for words in elements.values() for node in words}
    found = {}
    for name in ("vddc", "nw"):
        matches = [node for node in nodes if node.startswith(prefix + ".") and node.split(".")[-1] == name]
        if len(matches) != 1:
            raise BenchError(f"{len(matches)} nodes named {name} under {prefix}")
        found[name] = matches[0]
    return found


def pair_operating_point(sim):
    """Each channel's supply on chip, output level, chain supply, well and
    coils, with 1 uA of ambient on both."""
    elements = expanded_netlist(sim)
    vectors = single.passive_vectors()
    input_coil = re.search(r"@l\.([\w.]+)\[", vectors["half_in_series_l"]).group(1)
    prefixes = channel_prefixes(elements, input_coil)
    body = bench_lines() + [f"ipd_{channel} vss_{channel} junction_{channel} dc {AMBIENT}"
                            for channel in CHANNELS]
    body += [".control", "set num_threads=1", "set numdgt=12", "op"]
    expected = []
    for channel, prefix in prefixes.items():
        for name, vector in channel_vectors(elements, prefix).items():
            body += [f"let {channel}_{name} = {vector}", f"print {channel}_{name}"]
            expected.append(f"{channel}_{name}")
        nodes = channel_nodes(elements, prefix)
        body += [f"let {channel}_supply_v = v(vdd_{channel}) - v(vss_{channel})",
                 f"let {channel}_out_v = v(out_{channel}) - v(vss_{channel})",
                 f"let {channel}_vddc_v = v({nodes['vddc']}) - v(vss_{channel})",
                 f"let {channel}_well_mv = (v(vdd_{channel}) - v({nodes['nw']})) * 1e3",
                 f"print {channel}_supply_v {channel}_out_v {channel}_vddc_v {channel}_well_mv"]
        expected += [f"{channel}_{name}" for name in ("supply_v", "out_v", "vddc_v", "well_mv")]
    body.append(".endc")
    values, _ = sim.run("pair_op", body, expected)
    points = {}
    for channel in CHANNELS:
        passives = {name: values[f"{channel}_{name}"][0] for name in vectors}
        for name, value in passives.items():
            if not value > 0:
                raise BenchError(f"{channel} {name} reads {value:.3g} in kokpeak_rx2")
        points[channel] = {"passives": passives, "prefix": prefixes[channel]}
        for name in ("supply_v", "out_v", "vddc_v", "well_mv"):
            points[channel][name] = values[f"{channel}_{name}"][0]
    return points


# ----------------------------------------------------------------------------
#  Characterisation of one channel
# ----------------------------------------------------------------------------
def characterise_channel(channel, point, header, netlist, root, workdir, corner):
    folder = os.path.join(workdir, channel)
    os.makedirs(folder, exist_ok=True)
    sim = ChannelSimulator(folder, header, netlist, root, point["supply_v"])
    stages, well_mv, vddc = single.characterise_stages(sim)
    params = single.stage_parameters(stages)
    params.update(point["passives"])
    single.same_operating_point(vddc, well_mv, point["vddc_v"], point["well_mv"])
    loop, _ = single.characterise_loop(sim)
    params.update(loop)
    params.update(single.swing_parameters(sim))
    single.write_params(os.path.join(workdir, PARAMS.format(channel=channel)), params, corner)
    show(f"{channel}_supply_v", point["supply_v"])
    show(f"{channel}_vddc_v", vddc)
    show(f"{channel}_well_mv", well_mv)
    show(f"{channel}_op_out_v", params["op_out"])
    for k in range(1, single.STAGES + 1):
        show(f"{channel}_stage{k}_gm_ms", params[f"stage{k}_gm"] * 1e3)
    return params


# ----------------------------------------------------------------------------
#  Transistor and model runs of the pair
# ----------------------------------------------------------------------------
def pair_transient(sim, name, waves, stop, step):
    body = bench_lines() + [single.pwl(f"ipd_{channel}", f"vss_{channel}", f"junction_{channel}",
                                       waves[channel]) for channel in CHANNELS]
    body += [".control", "set num_threads=1",
             "save v(out_start) v(vss_start) v(out_return) v(vss_return)",
             f"tran 1p {stop} 0 {step}",
             "let out_start = v(out_start) - v(vss_start)",
             "let out_return = v(out_return) - v(vss_return)",
             "set wr_singlescale", "set wr_vecnames",
             f"wrdata {name}_transistors.txt out_start out_return",
             "let done = 1", "print done", ".endc"]
    _, cpu = sim.run(name, body, ["done"])
    return os.path.join(sim.workdir, f"{name}_transistors.txt"), cpu


class PairModel:
    def __init__(self, workdir, root):
        self.workdir = workdir
        self.binary = os.path.join(workdir, "kokpeak_rx2.vvp")
        sources = [os.path.join(root, single.MODEL_DIR, name)
                   for name in ("kokpeak_rx.sv", "kokpeak_rx2_tb.sv")]
        run = subprocess.run(["iverilog", "-g2012", "-s", "kokpeak_rx2_tb", "-P",
                              f"kokpeak_rx2_tb.STEP_PS={single.STEP_PS}", "-o", self.binary] + sources,
                             capture_output=True, text=True)
        if run.returncode != 0:
            raise BenchError("iverilog failed: " + (run.stdout + run.stderr)[-2000:])

    def run(self, name, waves, stop=None, every=1):
        arguments = ["vvp", "-n", self.binary, f"+every={every}"]
        for channel in CHANNELS:
            stimulus = os.path.join(self.workdir, f"{name}_{channel}_stimulus.txt")
            with open(stimulus, "w") as handle:
                handle.writelines(f"{time:.9e} {value:.9e}\n" for time, value in waves[channel])
            arguments.append(f"+stimulus_{channel}={stimulus}")
        output = os.path.join(self.workdir, f"{name}_model.txt")
        if every:
            arguments.append(f"+output={output}")
        if stop is not None:
            arguments.append(f"+stop={stop:.9e}")
        log, status, cpu = single.run_logged(arguments, self.workdir, f"{name}_model.log")
        if status != 0 or "FATAL" in log or "model_steps" not in log:
            raise BenchError(f"model run {name} failed: " + log[-1500:])
        summary = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)", log, re.M)}
        return (output if every else None), summary, cpu


def delays(path, label):
    times, columns = pulse_delay.read_columns(path, [f"out_{channel}" for channel in CHANNELS])
    found = {}
    for channel in CHANNELS:
        delay, baseline, excursion = pulse_delay.pulse_delay(
            WAVES[channel], times, columns[f"out_{channel}"], *WINDOWS[channel])
        found[channel] = delay
        show(f"baseline_{channel}_{label}_v", baseline)
        show(f"swing_{channel}_{label}_mv", -excursion * 1e3)
    return found


def compare(sim, model):
    path, cpu_transistors = pair_transient(sim, "returns", WAVES, STOP_S, "5p")
    transistors = delays(path, "transistors")
    path, _, cpu_model = model.run("returns", WAVES)
    modelled = delays(path, "model")
    for channel in CHANNELS:
        show(f"delay_{channel}_transistors_ps", transistors[channel] * 1e12)
        show(f"delay_{channel}_model_ps", modelled[channel] * 1e12)
        show(f"delay_{channel}_error_ps", abs(modelled[channel] - transistors[channel]) * 1e12)
    show("difference_transistors_ps", pulse_delay.difference(transistors) * 1e12)
    show("difference_model_ps", pulse_delay.difference(modelled) * 1e12)
    show("difference_error_ps",
         abs(pulse_delay.difference(modelled) - pulse_delay.difference(transistors)) * 1e12)
    _, worst = pulse_delay.worst_error(modelled, transistors)
    show("delay_error_ps", worst * 1e12)
    show("cpu_transistors_s", cpu_transistors)
    show("cpu_model_s", cpu_model)


def speed(sim, model):
    """CPU time of the two-channel train on both, each less its own start-up
    and taken per microsecond, and the model over 100 us."""
    # Two channels take the transistors about 18 minutes a microsecond, so
    # they run the first two slots, one return of each height, and the
    # model runs the first microsecond. The transistors' first 200 ns cost
    # about a sixth more than a fifth of their microsecond (scratch runs at
    # tt on two kokpeak_rx), so the ratio reads that much high.
    window = 200e-9
    short = ranging_waves(window)
    _, cpu_transistors = pair_transient(sim, "ranging", short, f"{window:.6e}", "5p")
    body = bench_lines() + [single.pwl(f"ipd_{channel}", f"vss_{channel}", f"junction_{channel}",
                                       short[channel]) for channel in CHANNELS]
    _, cpu_transistors_start = sim.run("ranging_start", body + [
        ".control", "set num_threads=1", "op", "let done = 1", "print done", ".endc"], ["done"])
    # CPU times scatter by a third from run to run, so each is the least of five.
    first = ranging_waves(1e-6)
    cpu_model_start = min(model.run("ranging_start", first, stop=single.STEP_PS * 1e-12, every=0)[2]
                          for _ in range(5))
    runs = [model.run("ranging_1us", first, every=0) for _ in range(5)]
    cpu_model = min(run[2] for run in runs)
    long_train = ranging_waves(100e-6)
    _, summary, cpu_long = model.run("ranging_100us", long_train, every=0)
    transistors = (cpu_transistors - cpu_transistors_start) * 1e-6 / window
    stepping = cpu_model - cpu_model_start
    if transistors <= 0 or stepping <= 0:
        raise BenchError(f"CPU times {transistors:.3g} s and {stepping:.3g} s are not positive")
    show("cpu_transistors_start_s", cpu_transistors_start)
    show("cpu_transistors_200ns_s", cpu_transistors - cpu_transistors_start)
    show("cpu_transistors_1us_s", transistors)
    show("cpu_model_start_s", cpu_model_start)
    show("cpu_model_1us_s", stepping)
    show("cpu_ratio", transistors / stepping)
    show("cpu_model_100us_s", cpu_long - cpu_model_start)
    for channel in CHANNELS:
        show(f"model_{channel}_returns_100us", summary[f"{channel}_returns"])
        show(f"{channel}_returns_sent_100us", (len(long_train[channel]) - 2) // 4)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--top", default=TOP, help="the two-channel top (default: %(default)s)")
    parser.add_argument("--speed", action="store_true",
                        help="time the two-channel train on both in place of the comparison")
    args = parser.parse_args()
    try:
        header, netlist, workdir = (os.environ[name] for name in
                                    ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        sys.exit(f"model_channels: {error.args[0]} is not set; run this bench through signoff")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    root = os.getcwd()
    try:
        sim = PairSimulator(workdir, header, netlist, root, os.path.join(root, args.top))
        points = pair_operating_point(sim)
        for channel in CHANNELS:
            characterise_channel(channel, points[channel], header, netlist, root, workdir, corner)
        for channel in CHANNELS:
            show(f"{channel}_out_transistors_v", points[channel]["out_v"])
        model = PairModel(workdir, root)
        if args.speed:
            speed(sim, model)
        else:
            compare(sim, model)
    except (BenchError, pulse_delay.DelayError, OSError, ValueError) as error:
        sys.exit(f"model_channels: {error}")


if __name__ == "__main__":
    main()
