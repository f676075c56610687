#!/usr/bin/env python3
# ==========================================================================================
# pnoise.py    Phase-noise estimate from .noise and the ring's ISF
# ==========================================================================================
"""Phase noise of the running ring at an offset: device noise from .noise at the ring's frozen operating point,
combined with its impulse sensitivity function (ISF).

  1. Frozen point. EN at VDD at DC and every ring node set near mid-rail: the odd loop settles at its mid-rail
     solution, every stage at its switching voltage and both networks conducting. The point is checked (ENL at
     VDD, ring nodes between 0.3 and 0.7 VDD, code lines at the code's levels, each stage's VP and A rails off
     the supplies, the ring core drawing current) and the run fails otherwise.
  2. Noise. All five ring nodes are held at once, each by its own source at its DC voltage, and .noise reads the
     single-sided short-circuit noise current S_n(f) into each hold in turn, device by device, so that no open
     chain amplifies the other stages' noise. A stage is that noisy only while it switches, so taking the noise
     at every phase over-estimates its white part.
  3. ISF. A reference transient of the whole macro at the code, and one more for each distinct ring node in
     which a charge dq is injected at N phases of the period, M periods apart. Each injection moves the later
     TAP edges by dt; dphi = -2 pi dt / T and g(phase) = dphi / dq. Over the N phases g_rms^2 = mean(g^2) and
     g_dc = mean(g). The untapped dcell outputs are alike, so one stands for the others.
  4. L(df) = sum_n [ g_rms,n^2 W_n(f0) + g_dc,n^2 F_n(df) ] / (2 (2 pi df)^2), with W_n the thermal and shot part
     of S_n at f0, which every harmonic folds down, and F_n the flicker part at the offset, read from the devices'
     flicker sources, which only the ISF's mean up-converts. Every device's noise is weighted by the ISF of the
     ring node at which .noise reads it, so the flicker of the header and footer devices, which enters at the VP
     and A rails, is under-weighted and the figure can be low.
Each device group's share of L, the flicker share and the inverter-ring bound 10 log(7.33 kT/P (f0/df)^2), with P
the ring core's own supply power in the reference transient, are printed beside the figure.
"""

import argparse
import re
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from freq import FreqError, read_wrdata, rising_edges  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23


class SimError(Exception):
    pass


class FrozenPointError(Exception):
    pass


def ngspice(folder, name, body, includes=None):
    """Run one deck in folder; return the log. Any error, or a missing value, is a SimError."""
    if includes is None:
        includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    deck = folder / f"{name}.sp"
    lines = "".join(f".include \"{path}\"\n" for path in includes)
    deck.write_text(f"* pnoise: {name}\n{lines}{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "too small" in line
           or "aborted" in line]
    if done.returncode or bad:
        raise SimError(f"ngspice failed in {name}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


# ---- the macro with its ring core on a metered supply ---------------------------------------------------------

CORE_CURRENT = "v.xdut.vcore#branch"


def metered_top():
    """The analog top with a 0 V source in the ring core's supply, so that its own current can be read.

    Defined ahead of the harness, it stands in for the top that the harness includes (ngspice keeps the first
    definition of a subcircuit)."""
    text = (ROOT / "analog" / "silringclockgen.spice").read_text()
    found = re.search(r"^\.subckt\s+silringclockgen\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not found:
        raise SimError("analog/silringclockgen.spice holds no subcircuit silringclockgen")
    lines, metered = found.group(0).splitlines(), 0
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) > 3 and words[0].lower().startswith("x") and words[-1].lower() == "ring_core":
            if words[-3].upper() != "VDD":
                raise SimError(f"the ring core's supply pin is {words[-3]}, not VDD: {line}")
            words[-3] = "VDDCORE"
            lines[k] = " ".join(words) + "\nVCORE VDD VDDCORE 0"
            metered += 1
    if metered != 1:
        raise SimError(f"analog/silringclockgen.spice instances the ring core {metered} times, not once")
    return "\n".join(lines) + "\n"


def sources(vdd, code, extra="", enable="edge"):
    """The macro in the benches' harness (pin drivers, loads), the code held; EN rising at 1 ns, or at VDD at DC."""
    bits = "".join(f"VC{k} CODE{k}_SRC 0 {vdd * ((code >> k) & 1)}\n" for k in range(6))
    en = f"PWL(0 0 1n 0 1.1n {vdd})" if enable == "edge" else f"DC {vdd}"
    return (f"{metered_top()}.param vdd={vdd}\n.include \"{ROOT}/benches/harness.spice\"\nVEN EN_SRC 0 {en}\n"
            f"{bits}{extra}")


# ---- frozen operating point ---------------------------------------------------------------------------------

def read_values(text):
    """{name: value} from ngspice's 'print all' of an operating point (lines 'name = value')."""
    values = {}
    for line in text.splitlines():
        name, equal, value = line.partition(" = ")
        if equal:
            try:
                values[name.strip().lower()] = float(value.split()[0])
            except (ValueError, IndexError):
                raise FrozenPointError(f"unreadable operating-point line: {line.strip()}") from None
    if not values:
        raise FrozenPointError("the operating point printed no values")
    return values


def check_frozen_point(values, vdd, code, ring):
    """The list of what is wrong with the frozen point for a phase-noise estimate of the running ring; empty if
    nothing is. Every value the check needs must be there."""
    wrong = []

    def value(name):
        if name not in values:
            wrong.append(f"no value for {name}")
            return None
        return values[name]

    enl = value("xdut.enl")
    if enl is not None and abs(enl - vdd) > 0.05 * vdd:
        wrong.append(f"ENL is {enl:.3f} V, not within 5 % of VDD: the ring is stopped")
    for node in ring:
        level = value(node)
        if level is not None and not 0.3 * vdd <= level <= 0.7 * vdd:
            wrong.append(f"ring node {node} is at {level:.3f} V, outside 0.3-0.7 VDD")
    for k in range(6):
        bit = (code >> k) & 1
        for line, high in ((f"xdut.xcore.d{k}", bit), (f"xdut.xcore.db{k}", 1 - bit)):
            level = value(line)
            if level is not None and (level < 0.9 * vdd if high else level > 0.1 * vdd):
                wrong.append(f"code line {line} is at {level:.3f} V, not {'high' if high else 'low'} for code {code}")
    rails = {name: level for name, level in values.items() if re.fullmatch(r"xdut\.xcore\.x\w+?[._](vp|af?)", name)}
    tops = {name: level for name, level in rails.items() if name.endswith("vp")}
    bottoms = {name: level for name, level in rails.items() if not name.endswith("vp")}
    if len(tops) != 5 or len(bottoms) != 5:
        wrong.append(f"found {len(tops)} VP and {len(bottoms)} A rails of the five stages")
    for name, level in tops.items():
        if not 0.5 * vdd <= level <= 0.998 * vdd:
            wrong.append(f"{name} is at {level:.3f} V: the header does not conduct")
    for name, level in bottoms.items():
        if not 0.002 * vdd <= level <= 0.5 * vdd:
            wrong.append(f"{name} is at {level:.3f} V: the footer does not conduct")
    current = value(CORE_CURRENT)
    if current is not None and current < 10e-6:
        wrong.append(f"the ring core draws {current * 1e6:.3f} uA, under 10 uA")
    return wrong


def frozen_point(folder, vdd, code, ring, name="op", extra=""):
    """The checked frozen point: {name: value} of every node and source current. FrozenPointError otherwise."""
    nodeset = " ".join(f"v({node})={vdd / 2:g}" for node in ring)
    ngspice(folder, name, sources(vdd, code, f"{extra}.nodeset {nodeset}\n", enable="dc")
            + f".control\nop\nprint all > {name}_values.txt\n.endc")
    path = folder / f"{name}_values.txt"
    if not path.exists():
        raise FrozenPointError(f"the operating point wrote no {path.name}")
    values = read_values(path.read_text())
    wrong = check_frozen_point(values, vdd, code, ring)
    if wrong:
        raise FrozenPointError("the frozen point is not the running ring's mid-rail solution: " + "; ".join(wrong))
    return values


# ---- short-circuit noise of the held ring nodes -------------------------------------------------------------

def read_noise(path, frequencies):
    """{column: S at each frequency} of one node's noise file, single-sided, in A^2/Hz (the sense is 1 V/A).

    Only leaf sources are kept (a device's own total column, whose sources follow as name_part, is left out), and
    they must add up to onoise_spectrum within 1 %."""
    try:
        names = path.read_text().splitlines()[0].split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError, IndexError) as error:
        raise SimError(f"cannot read noise file {path}: {error}") from None
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise SimError(f"{path} holds {data.shape} values under {len(names)} names")
    f = data[:, 0]
    if min(frequencies) < f.min() * 0.999 or max(frequencies) > f.max() * 1.001:
        raise SimError(f"{path} spans {f.min():.3g}-{f.max():.3g} Hz, not {min(frequencies):.3g}-{max(frequencies):.3g}")

    def at(column):
        density = data[:, column] ** 2
        if not density.any():
            return np.zeros(len(frequencies))
        return np.exp(np.interp(np.log(frequencies), np.log(f), np.log(np.maximum(density, 1e-300))))

    sources = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    leaves = {}
    for column, name in enumerate(names):
        if name in sources and not any(other.startswith(name + "_") for other in sources):
            leaves[name] = leaves.get(name, 0.0) + at(column)
    if "onoise_spectrum" not in names:
        raise SimError(f"{path} holds no onoise_spectrum")
    total = at(names.index("onoise_spectrum"))
    summed = sum(leaves.values()) if leaves else np.zeros(len(frequencies))
    if np.any(np.abs(summed - total) > 0.01 * total + 1e-40):
        raise SimError(f"the noise sources in {path} do not add up to onoise_spectrum")
    return leaves


def is_flicker(source):
    return source.endswith(("_flicker", "_1overf"))


def device_of(source):
    """The flattened device name of a noise source column: onoise_n.xdut.xcore.x1.nsg13_lv_nmos_idid -> xdut.xcore.x1."""
    part = re.fullmatch(r"onoise_n\.(.+)\.nsg13_lv_[np]mos_\w+", source)
    return part.group(1) if part else source.removeprefix("onoise_").rsplit("_", 1)[0]


def hold_noise(folder, name, prelude, holds, frequencies, start, stop, includes=None):
    """Hold every node of holds ({node: volts}) at once, each by its own source, and read each one's short-circuit
    noise current at the frequencies: {node: {source column: S(f)}} in A^2/Hz. The prelude is the deck's circuit;
    the operating point with the holds in place is written to NAME_values.txt."""
    lines, control = [], [f".control\nop\nprint all > {name}_values.txt"]
    for k, (node, volts) in enumerate(holds.items()):
        lines.append(f"VHOLD{k} {node} 0 DC {volts:.10g} AC 1\nHSENSE{k} NSENSE{k} 0 VHOLD{k} 1")
        control.append(f"noise v(nsense{k}) vhold{k} dec 10 {start:g} {stop:g} 1\nsetplot noise{2 * k + 1}\n"
                       f"set wr_vecnames\nset wr_singlescale\nwrdata {name}_{k}.txt all")
    ngspice(folder, name, prelude + "\n".join(lines) + "\n" + "\n".join(control) + "\n.endc", includes)
    return {node: read_noise(folder / f"{name}_{k}.txt", frequencies) for k, node in enumerate(holds)}


# ---- impulse sensitivity function ---------------------------------------------------------------------------

STEP = "10p"  # trapezoidal; an injection's shift is a difference of two runs at the same step


def tap_edges(folder, name, vdd, code, tend, extra="", current=False):
    """TAP's rising edges of one transient; with current, also (time, supply current) of the ring core."""
    body = sources(vdd, code, extra) + (
        f".save v(xdut.tap) i(v.xdut.vcore)\n.options method=trap\n.tran {STEP} {tend}\n.control\nrun\n"
        f"wrdata {name}.txt v(xdut.tap) i(v.xdut.vcore)\n.endc")
    ngspice(folder, name, body)
    waves = read_wrdata(folder / f"{name}.txt", ["tap", "i_core"])
    edges = rising_edges(*waves["tap"], vdd)
    return (edges, waves["i_core"]) if current else edges


def isf(folder, vdd, code, nodes, phases, spacing, dq, settle=10e-9, width=10e-12):
    """{node: array of g(phase) in rad/C}, the period T and the ring core's power, from injected charge."""
    probe = tap_edges(folder, "period", vdd, code, settle + 15e-9)
    late = probe[probe > settle]
    if len(late) < 4:
        raise FreqError("the ring gives too few TAP edges to set the injection times")
    period = np.diff(late).mean()
    start = late[1]
    tend = start + (phases * spacing + 6) * period
    ref, (t_i, i_core) = tap_edges(folder, "reference", vdd, code, tend, current=True)
    whole = (t_i >= ref[-11]) & (t_i <= ref[-1])
    power = vdd * np.trapezoid(i_core[whole], t_i[whole]) / (t_i[whole][-1] - t_i[whole][0])
    if power <= 0:
        raise FreqError(f"the ring core's supply power reads {power:.3g} W")
    found = {}
    for n, node in enumerate(nodes):
        times = [start + (k * spacing + k / phases) * period for k in range(phases)]
        points = " ".join(f"{t - width:.6e} 0 {t:.6e} {dq / width:.6e} {t + width:.6e} 0" for t in times)
        hit = tap_edges(folder, f"inject{n}", vdd, code, tend, f"IINJ 0 {node} PWL(0 0 {points})\n")
        count = min(len(hit), len(ref))  # the last edge may move past the end of the run
        shift, ref_n = hit[:count] - ref[:count], ref[:count]
        if abs(len(hit) - len(ref)) > 1 or np.abs(shift).max() > period / 4:
            raise FreqError(f"injecting into {node} moved TAP by more than a quarter period: the charge is too large")
        # the settled shift after each injection: the mean over the edges from 2 periods after it to the next one
        ends = times[1:] + [ref_n[-1] + period / 2]
        settled = [shift[(ref_n > t + 2 * period) & (ref_n < end - 0.5 * period)] for t, end in zip(times, ends)]
        baseline = shift[(ref_n > start - 4 * period) & (ref_n < times[0])]
        if not len(baseline) or not all(map(len, settled)):
            raise FreqError(f"no settled edges between injections into {node}")
        levels = np.array([baseline.mean(), *(part.mean() for part in settled)])
        found[node] = -2 * np.pi * np.diff(levels) / period / dq
    return found, period, power


# ---- device groups ------------------------------------------------------------------------------------------

GROUPS = ("P1, N2 and N1", "header", "footer", "NAND", "clkbuf", "other")


def devices(netlist_files):
    """{flattened device name: group} for the macro at xdut, from the subcircuits in the given files.

    The group follows from a device's nets, so that the schematic and the extracted core (flat, with nets named
    after the schematic's, x1/n as x1_n) are read alike: a device on a VP node is the header's, on an A node the
    footer's, on the NAND's own nodes the NAND's, any other device on a ring node the stage's."""
    cells, name = {}, None
    for path in netlist_files:
        for line in Path(path).read_text().lower().replace("\n+", " ").splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                name = words[1]
                cells[name] = (words[2:], [])
            elif words[0] == ".ends":
                name = None
            elif name and words[0].startswith("x"):
                nets = [word for word in words[1:] if "=" not in word]
                cells[name][1].append((words[0], nets[:-1], nets[-1]))
    found = {}

    def expand(cell, prefix, nets):
        ports, body = cells[cell]
        local = dict(zip(ports, nets))
        for instance, pins, model in body:
            mapped = [local.get(pin, pin if pin in ("0", "vdd", "vss") else f"{prefix}.{pin}") for pin in pins]
            if model in cells:
                expand(model, f"{prefix}.{instance}", mapped)
            elif model.startswith("sg13_lv_"):
                found[f"{prefix}.{instance}"] = mapped

    expand("silringclockgen", "xdut", ["en", *(f"code{k}" for k in range(6)), "clk_out", "ckdiv", "vdd", "0"])
    ring = {"xdut.xcore.r0", "xdut.xcore.r1", "xdut.xcore.r2", "xdut.xcore.r3", "xdut.tap"}

    def last(net):
        return net.split(".")[-1]

    def static_or_code(gate):
        return gate in ("0", "vdd", "vss") or re.fullmatch(r"db?\d", last(gate)) is not None

    groups = {}
    for device, (drain, gate, source, _) in found.items():
        channel = {drain, source}
        on_vp = any(last(net).endswith("vp") for net in channel)
        on_a = any(re.fullmatch(r"(\w+_)?af?", last(net)) for net in channel)
        if ".xbuf." in device:
            groups[device] = "clkbuf"
        elif (on_vp or on_a) and static_or_code(gate):
            groups[device] = "header" if on_vp else "footer"
        elif "nand" in device or any("nand" in net for net in channel):
            groups[device] = "NAND"
        elif channel & ring:
            groups[device] = "P1, N2 and N1"
        else:
            groups[device] = "other"
    return groups


# ---- estimate -----------------------------------------------------------------------------------------------

def parse_nodes(text):
    """{held ring node: the node whose ISF it takes}, from 'a,b,c=b,...' (c takes b's ISF)."""
    nodes = {}
    for item in text.split(","):
        node, _, like = item.strip().lower().partition("=")
        if not node or node in nodes:
            raise ValueError(f"ring node list '{text}' names '{node}' twice or not at all")
        nodes[node] = like or node
    for node, like in nodes.items():
        if nodes.get(like) != like:
            raise ValueError(f"{node} takes the ISF of {like}, which is not a ring node with its own ISF")
    if len(nodes) != 5:
        raise ValueError(f"the ring has five nodes, the list names {len(nodes)}")
    return nodes


def estimate(g, noise, nodes, groups, f0, offset):
    """(L in 1/Hz, {group: share of L}, flicker share of L, {node: (white at f0, flicker at offset)}) from the ISF
    g ({ISF node: g(phase)}) and the held nodes' noise ({node: {source: (S(f0), S(offset))}})."""
    total, parts, flicker_part, levels = 0.0, {group: 0.0 for group in GROUPS}, 0.0, {}
    scale = 2 * (2 * np.pi * offset) ** 2
    for node, like in nodes.items():
        g_rms2, g_dc2 = np.mean(g[like] ** 2), np.mean(g[like]) ** 2
        white = flicker = 0.0
        for source, (at_f0, at_offset) in noise[node].items():
            term = g_dc2 * at_offset if is_flicker(source) else g_rms2 * at_f0
            if is_flicker(source):
                flicker += at_offset
                flicker_part += term
            else:
                white += at_f0
            parts[groups.get(device_of(source), "other")] += term
            total += term
        levels[node] = (white, flicker)
    if not total > 0:
        raise SimError("the estimate adds up to no noise at all")
    return total / scale, {group: part / total for group, part in parts.items()}, flicker_part / total, levels


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--nodes", required=True, help="the five ring nodes as the top level names them; node=other "
                        "takes other's ISF: xdut.xcore.r0,xdut.xcore.r1,xdut.xcore.r2=xdut.xcore.r1,...")
    parser.add_argument("--offset", type=float, default=1e6)
    parser.add_argument("--phases", type=int, default=10, help="phases of the ISF a node")
    parser.add_argument("--spacing", type=int, default=4, help="periods between injections")
    parser.add_argument("--dq", type=float, default=1e-15, help="injected charge (C)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    try:
        nodes = parse_nodes(args.nodes)
        point = frozen_point(folder, vdd, args.code, list(nodes))
        print(f"frozen point: ENL {point['xdut.enl']:.3f} V, ring nodes "
              + ", ".join(f"{point[node]:.3f}" for node in nodes)
              + f" V, ring core {point[CORE_CURRENT] * 1e6:.1f} uA")
        g, period, power = isf(folder, vdd, args.code, sorted(set(nodes.values())), args.phases, args.spacing, args.dq)
        f0 = 1 / period
        frequencies = [f0, args.offset]
        noise = hold_noise(folder, "noise", sources(vdd, args.code, enable="dc"), {node: point[node] for node in nodes},
                           frequencies, args.offset / 10, 3 * f0)
        held = read_values((folder / "noise_values.txt").read_text())
        wrong = check_frozen_point(held, vdd, args.code, list(nodes))
        if wrong:
            raise FrozenPointError("with the ring nodes held, the point moved: " + "; ".join(wrong))
        groups = devices([*sorted((ROOT / "analog").glob("*.spice")), os.environ["SIGNOFF_NETLIST"]])
        pairs = {node: {source: tuple(values) for source, values in found.items()} for node, found in noise.items()}
        level, shares, flicker_share, levels = estimate(g, pairs, nodes, groups, f0, args.offset)
    except (SimError, FreqError, FrozenPointError, ValueError) as error:
        print(f"pnoise.py: {error}", file=sys.stderr)
        return 1
    for node, like in nodes.items():
        white, flicker = levels[node]
        print(f"node {node} (ISF of {like}): g_rms {np.sqrt(np.mean(g[like] ** 2)):.4g} rad/C, "
              f"g_dc {np.mean(g[like]):.4g} rad/C, noise {np.sqrt(white):.3g} A/rtHz white at f0, "
              f"{np.sqrt(flicker):.3g} A/rtHz flicker at the offset")
    for group in GROUPS:
        print(f"share of {group}: {shares[group] * 100:.1f} %")
    print(f"flicker share at the offset: {flicker_share * 100:.2f} %")
    bound = 10 * np.log10(7.33 * BOLTZMANN * (temp + 273.15) / power * (f0 / args.offset) ** 2)
    print(f"ring core power {power * 1e6:.1f} uW; inverter-ring bound 10 log(7.33 kT/P (f0/df)^2): {bound:.2f} dBc/Hz")
    print(f"pn_1mhz_dbc = {10 * np.log10(level):.2f}")
    print(f"f_mhz = {f0 / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
