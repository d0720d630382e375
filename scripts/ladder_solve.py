#!/usr/bin/env python3
# ============================================================================
#  ladder_solve.py    Inter-stage ladder L_T from simulated stage parasitics
# ============================================================================
"""Solves the inter-stage ladder of Wu et al., "CMOS Wideband Amplifiers Using
Multiple Inductive-Series Peaking Technique", Section II, equation (2), for the
L_T that makes b1^2 = 2 b2 (flat magnitude to second order)."""
import argparse
import math
import os
import subprocess
import sys
import tempfile
import tomllib

# ----------------------------------------------------------------------------
#  Corner header
# ----------------------------------------------------------------------------
RESCAP = {"high": "high", "low": "low", None: "typical"}


def corner_header(corner, pdk_root, pdk):
    lib = f"{pdk_root}/{pdk}/libs.tech/combined"
    process = corner["process"]
    res = RESCAP[corner.get("res")]
    cap = RESCAP[corner.get("cap")]
    res_param = {"typical": "nom"}.get(res, res)
    cap_param = {"typical": "nom"}.get(cap, cap)
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{res_param}", f"parameters_cap_{cap_param}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {lib}/continuous/{name}.spice")
    lines += [f".include {lib}/corners/{process}.spice",
              f".include {lib}/corners/{process}/specialized_cells.spice",
              f".include {lib}/rescap/res_{res}__cap_{cap}.spice",
              f".include {lib}/rescap/res_{res}__cap_{cap}__lin.spice",
              ".option reltol=1e-4",
              f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def find_corner(args):
    if args.custom:
        process, vdd, temp, rescap = args.custom.split(",")
        corner = {"name": "custom", "process": process, "vdd": float(vdd), "temp": float(temp)}
        if rescap != "typical":
            corner["res"] = corner["cap"] = rescap
        return corner
    with open(args.limits, "rb") as f:
        corners = tomllib.load(f)["corner"]
    for corner in corners:
        if corner["name"] == args.corner:
            return corner
    sys.exit(f"ladder_solve: no corner {args.corner} in {args.limits}")


# ----------------------------------------------------------------------------
#  Stage characterisation
# ----------------------------------------------------------------------------
# The stages are joined by 1 H chokes, which hold the DC operating point of the
# chain and leave every node on its own above a few MHz. Deck A grounds each
# stage input through 1 uF (or drives it for the gain) and loads the outputs,
# deck B loads the inputs. The chain takes its supply through vsense, so its
# current can be read whatever feeds vddc.
F_LOW = 10e6
F_CAP = 1e9
SECTIONS = 4


class DeckError(Exception):
    pass


def subckt_ports(netlist, name):
    """Ports of .subckt NAME in a netlist file, in order and in lower case."""
    try:
        with open(netlist) as f:
            lines = f.read().splitlines()
    except OSError as error:
        raise DeckError(f"cannot read {netlist}: {error.strerror}") from None
    for number, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            ports = words[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].lower().split()
            return [port for port in ports if "=" not in port]
    raise DeckError(f"no .subckt {name} in {netlist}")


def instance(name, cell, ports, nodes):
    """An instance line with every port of the cell named in nodes."""
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise DeckError(f"{cell} has the unknown port {', '.join(unknown)}")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def supply_lines(well=None, supply=None, vddc=None, reference=None):
    """The chain's n-well and supply: the well at vdd or from well_bias, and vddc
    at vdd, from an ideal source, or from chain_supply. A well bias that takes
    its threshold and bias currents as ports gets them from bias_reference."""
    if supply and vddc is not None:
        raise DeckError("give the chain supply either as a netlist or as a voltage, not both")
    lines = []
    well_ports = subckt_ports(well, "well_bias") if well else []
    lines += reference_lines(well_ports, reference)

    # The well loop closes between pull and nw. A well bias without a pull
    # port closes it between drive and nw.
    if not well:
        lines.append("vwell nw vdd 0")
    elif "pull" in well_ports:
        lines += [f".include {well}", instance("xwell", "well_bias", well_ports,
                  {"nw": "nw", "pull": "nw", "drive": "drive", "vddc": "vddc", "vdd": "vdd", "vss": "0"} | REFERENCE_NODES)]
    else:
        lines += [f".include {well}", instance("xwell", "well_bias", well_ports,
                  {"nw": "nw", "drive": "nw", "vdd": "vdd", "vss": "0"})]

    if supply:
        if "drive" not in well_ports or "pull" not in well_ports:
            raise DeckError("chain_supply needs the drive port of a well_bias that has a pull port")
        lines += [f".include {supply}", instance("xsupply", "chain_supply", subckt_ports(supply, "chain_supply"),
                  {"vddc": "vddc", "drive": "drive", "vdd": "vdd", "vss": "0"})]
    elif vddc is not None:
        lines.append(f"vchain vddc 0 {vddc:.6g}")
    else:
        lines.append("vchain vddc vdd 0")

    # Without the chain supply, nothing else loads the well bias's drive output.
    if "pull" in well_ports and not supply:
        lines.append("rdrive drive 0 1g")
    return lines + ["vsense vddc chain_vdd 0"]


# The chain's well bias takes the return channel's outputs of bias_reference.
# The start channel's outputs end on ground, which leaves the return outputs,
# copies of their own, as they are.
REFERENCE_PORTS = ("lower", "upper", "bias")
REFERENCE_NODES = {port: f"ref_{port}" for port in REFERENCE_PORTS}


def reference_lines(well_ports, reference=None):
    """bias_reference for a well bias that takes its currents as ports."""
    takes = [port for port in REFERENCE_PORTS if port in well_ports]
    if not takes:
        if reference:
            raise DeckError("bias_reference is given, but the well bias takes no reference currents")
        return []
    if len(takes) != len(REFERENCE_PORTS):
        raise DeckError(f"the well bias takes only {', '.join(takes)} of the reference currents")
    if not reference:
        raise DeckError("the well bias takes its reference currents from bias_reference: give its netlist")
    nodes = {"vdd": "vdd", "vss": "0"}
    for port in REFERENCE_PORTS:
        nodes[f"{port}_return"] = REFERENCE_NODES[port]
        nodes[f"{port}_start"] = "0"
    return [f".include {reference}",
            instance("xreference", "bias_reference", subckt_ports(reference, "bias_reference"), nodes)]


def deck(header, netlist, kind, well=None, supply=None, vddc=None, reference=None):
    lines = ["* ladder_solve stage admittances", header, f".include {netlist}",
             "vdd vdd 0 {vdd}",
             "xchain i1 i2 i3 i4 i5 o1 o2 o3 o4 o5 o1 o2 o3 o4 o5 nw chain_vdd 0 tia_chain",
             "cpd i1 0 250f", "cload o5 0 250f"]
    lines += supply_lines(well, supply, vddc, reference)
    lines += [f"lchoke{k} o{k} i{k + 1} 1" for k in range(1, SECTIONS + 1)]
    if kind == "A":
        lines += [f"cgnd{k} i{k} d{k} 1u\nvdrive{k} d{k} 0 dc 0 ac 0" for k in range(1, SECTIONS + 1)]
        lines += [f"iprobe{k} 0 o{k} dc 0 ac 0" for k in range(1, SECTIONS + 1)]
    else:
        lines += [f"iprobe{k} 0 i{k + 1} dc 0 ac 0" for k in range(1, SECTIONS + 1)]
    lines += [".control", "set num_threads=1", "op",
              "let supply_v = v(chain_vdd)", "let supply_a = i(vsense)",
              "echo supply = $&supply_v $&supply_a"]
    for k in range(1, SECTIONS + 1):
        node = f"o{k}" if kind == "A" else f"i{k + 1}"
        for name, freq in (("low", F_LOW), ("cap", F_CAP)):
            lines += [f"alter iprobe{k} acmag=1", f"ac lin 1 {freq} {freq}",
                      f"let zr = real(v({node}))", f"let zi = imag(v({node}))",
                      f"echo z_{k}_{name} = $&zr $&zi", f"alter iprobe{k} acmag=0"]
        if kind == "A":
            lines += [f"alter vdrive{k} acmag=1", f"ac lin 1 {F_LOW} {F_LOW}",
                      f"let gr = real(v(o{k}))", f"let gi = imag(v(o{k}))",
                      f"echo g_{k} = $&gr $&gi", f"alter vdrive{k} acmag=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(text, workdir, name):
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=workdir)
    values = {}
    for line in (run.stdout + run.stderr).splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[1] == "=":
            try:
                values[parts[0]] = complex(float(parts[2]), float(parts[3]))
            except ValueError:
                pass
    expected = 1 + 2 * SECTIONS + (SECTIONS if name == "A" else 0)
    if run.returncode != 0 or len(values) != expected:
        sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
        sys.exit(f"ladder_solve: deck {name} gave {len(values)} of {expected} values")
    return values


# ----------------------------------------------------------------------------
#  Ladder
# ----------------------------------------------------------------------------
def parallel(first, second):
    return first * second / (first + second)


def solve_lt(c1, c2, rf1, rf2):
    """Maximally flat L_T, or the L_T nearest to it when no root exists."""
    rt = parallel(rf1, rf2)
    a = (c1 + c2) * rt
    k = 1 / (rf1 + rf2)
    q = 2 * rt * (c2 / rf1 + c1 / rf2)
    p = q - 2 * a * k
    disc = p * p - 4 * k * k * a * a
    # A double root (equal halves) can round to a slightly negative discriminant.
    if disc < -1e-9 * p * p:
        return p / (2 * k * k), False
    return (p - math.sqrt(max(disc, 0.0))) / (2 * k * k), True


def response(c1, c2, rf1, rf2, lt):
    """Magnitude of equation (2) normalised to its DC value, as a function of frequency."""
    rt = parallel(rf1, rf2)
    b1 = (c1 + c2) * rt + lt / (rf1 + rf2)
    b2 = rt * lt * (c2 / rf1 + c1 / rf2)
    b3 = c1 * c2 * lt * rt
    return lambda f: 1 / abs(1 + b1 * (s := 2j * math.pi * f) + b2 * s * s + b3 * s ** 3)


def peaking_db(c1, c2, rf1, rf2, lt):
    gain = response(c1, c2, rf1, rf2, lt)
    return 20 * math.log10(max(gain(1e6 * 10 ** (n / 100)) for n in range(600)))


def bandwidth(c1, c2, rf1, rf2, lt):
    """-3 dB frequency of equation (2), found by bisection on a log scale."""
    gain = response(c1, c2, rf1, rf2, lt)
    low, high = 1e6, 1e12
    for _ in range(200):
        mid = math.sqrt(low * high)
        if gain(mid) > 1 / math.sqrt(2):
            low = mid
        else:
            high = mid
    return low


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", nargs="?", default="build/netlist/tia_chain.spice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--custom", help="process,vdd,temp,rescap for a corner outside the limits file")
    parser.add_argument("--limits", default="signoff/kokpeak.limits.toml")
    parser.add_argument("--well", help="well_bias netlist that sets the chain's n-well")
    parser.add_argument("--reference", help="bias_reference netlist that feeds the well bias")
    supply_group = parser.add_mutually_exclusive_group()
    supply_group.add_argument("--supply", help="chain_supply netlist that sets the chain's supply vddc")
    supply_group.add_argument("--vddc", type=float, help="the chain's supply in volts, from an ideal source")
    args = parser.parse_args()

    corner = find_corner(args)
    header = corner_header(corner, os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
    netlist = os.path.abspath(args.netlist)
    if not os.path.isfile(netlist):
        sys.exit(f"ladder_solve: no netlist {netlist}")
    well = os.path.abspath(args.well) if args.well else None
    if well and not os.path.isfile(well):
        sys.exit(f"ladder_solve: no netlist {well}")
    reference = os.path.abspath(args.reference) if args.reference else None
    if reference and not os.path.isfile(reference):
        sys.exit(f"ladder_solve: no netlist {reference}")
    supply = os.path.abspath(args.supply) if args.supply else None
    if supply and not os.path.isfile(supply):
        sys.exit(f"ladder_solve: no netlist {supply}")
    if args.vddc is not None and not 0 < args.vddc <= corner["vdd"]:
        sys.exit(f"ladder_solve: vddc of {args.vddc} V lies outside 0 to {corner['vdd']} V")

    try:
        decks = {kind: deck(header, netlist, kind, well, supply, args.vddc, reference) for kind in ("A", "B")}
    except DeckError as error:
        sys.exit(f"ladder_solve: {error}")
    with tempfile.TemporaryDirectory() as workdir:
        # The sign-off runs bin multi-finger devices by their finger width
        # (ngbehavior=hsa), and the wide reference pairs of well_bias lie
        # outside every bin by their total width.
        with open(os.path.join(workdir, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ngbehavior=hsa\n")
        out_side = simulate(decks["A"], workdir, "A")
        in_side = simulate(decks["B"], workdir, "B")

    if supply:
        source = f"chain_supply in {supply}"
    elif args.vddc is not None:
        source = f"ideal source at {args.vddc:g} V"
    else:
        source = "tied to vdd"
    print(f"corner = {corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
          f"res/cap {corner.get('res', 'typical')})")
    print(f"netlist = {netlist}")
    print(f"well = {well or 'tied to vdd'}")
    if reference:
        print(f"reference = {reference}")
    print(f"vddc = {source}")
    print(f"chain supply = {out_side['supply'].real:.4f} V, {out_side['supply'].imag * 1e3:.3f} mA")
    print(f"R_f1 and C1 at the output of stage k, R_f2 and C2 at the input of stage k+1, "
          f"R at {F_LOW / 1e6:g} MHz, C at {F_CAP / 1e9:g} GHz")
    print(f"{'section':>8} {'R_f1_ohm':>9} {'C1_fF':>7} {'R_f2_ohm':>9} {'C2_fF':>7} {'R_T_ohm':>8} "
          f"{'Gm_mS':>7} {'L_T_nH':>7} {'flat':>5} {'f3_RC_GHz':>10} {'f3_L_T_GHz':>10} {'peak_dB':>8}")
    for k in range(1, SECTIONS + 1):
        y_out_low = 1 / out_side[f"z_{k}_low"]
        y_out_cap = 1 / out_side[f"z_{k}_cap"]
        y_in_low = 1 / in_side[f"z_{k}_low"]
        y_in_cap = 1 / in_side[f"z_{k}_cap"]
        rf1 = 1 / y_out_low.real
        rf2 = 1 / y_in_low.real
        c1 = y_out_cap.imag / (2 * math.pi * F_CAP)
        c2 = y_in_cap.imag / (2 * math.pi * F_CAP)
        rt = parallel(rf1, rf2)
        gm = abs(out_side[f"g_{k}"]) / rf1
        lt, flat = solve_lt(c1, c2, rf1, rf2)
        print(f"{k:>8} {rf1:9.1f} {c1 * 1e15:7.1f} {rf2:9.1f} {c2 * 1e15:7.1f} {rt:8.1f} {gm * 1e3:7.2f} "
              f"{lt * 1e9:7.3f} {'yes' if flat else 'no':>5} {bandwidth(c1, c2, rf1, rf2, 0) / 1e9:10.2f} "
              f"{bandwidth(c1, c2, rf1, rf2, lt) / 1e9:10.2f} {peaking_db(c1, c2, rf1, rf2, lt):8.2f}")


if __name__ == "__main__":
    main()
