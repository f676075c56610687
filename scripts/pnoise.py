#!/usr/bin/env python3
# ==========================================================================================
# pnoise.py    Phase-noise estimate from .noise and the ring's ISF
# ==========================================================================================
"""Phase noise of the ring at an offset: device noise from .noise at a frozen operating point, combined with
the ring's impulse sensitivity function (ISF). The figure is an estimate that errs high.

  1. ISF. A reference transient of the whole macro at the code, and one more for each distinct ring node in
     which a charge dq is injected at N phases of the period, M periods apart. Each injection moves the later
     TAP edges by dt; dphi = -2 pi dt / T and g(phase) = dphi / dq. Over the N phases g_rms^2 = mean(g^2) and
     g_dc = mean(g). The four stages are alike, so one dcell node stands for the three untapped ones.
  2. Noise. The frozen point of the odd loop has every stage at its switching voltage. Node n is held at its
     DC voltage by a source that a 1 V/A sense reads, and .noise gives the single-sided short-circuit noise
     current S_n(f) into it, thermal and flicker, device by device. A stage is that noisy only while it
     switches, so taking the noise at every phase over-estimates it.
  3. L(df) = sum_n w_n [ g_rms,n^2 S_n(f0) + g_dc,n^2 (S_n(df) - S_n(f0)) ] / (2 (2 pi df)^2), with w_n the
     number of ring nodes that node n stands for: S_n(f0) is the white part that every harmonic folds down, the
     excess at the offset is flicker noise that only the ISF's mean up-converts.
Each device group's share of L, the flicker share and the inverter-ring bound 10 log(7.33 kT/P (f0/df)^2) at
the run's own power are printed beside the figure.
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


class SimError(Exception):
    pass


def ngspice(folder, name, body):
    """Run one deck in folder; return the log. Any error, or a missing value, is a SimError."""
    deck = folder / f"{name}.sp"
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    deck.write_text(f"* pnoise: {name}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "too small" in line
           or "aborted" in line]
    if done.returncode or bad:
        raise SimError(f"ngspice failed in {name}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


def sources(vdd, code, extra=""):
    """The macro in the benches' harness (pin drivers, loads), EN rising at 1 ns, the code held."""
    bits = "".join(f"VC{k} CODE{k}_SRC 0 {vdd * ((code >> k) & 1)}\n" for k in range(6))
    return f".param vdd={vdd}\n.include \"{ROOT}/benches/harness.spice\"\nVEN EN_SRC 0 PWL(0 0 1n 0 1.1n {vdd})\n{bits}{extra}"


STEP = "10p"  # trapezoidal; an injection's shift is a difference of two runs at the same step


def tap_edges(folder, name, vdd, code, tend, extra="", current=False):
    """TAP's rising edges of one transient; with current, also (time, supply current) of the macro's VDD."""
    body = sources(vdd, code, extra) + (
        f".save v(xdut.tap) i(vdd)\n.options method=trap\n.tran {STEP} {tend}\n.control\nrun\n"
        f"wrdata {name}.txt v(xdut.tap) i(vdd)\n.endc")
    ngspice(folder, name, body)
    waves = read_wrdata(folder / f"{name}.txt", ["tap", "i_vdd"])
    edges = rising_edges(*waves["tap"], vdd)
    return (edges, waves["i_vdd"]) if current else edges


def isf(folder, vdd, code, nodes, phases, spacing, dq, settle=10e-9, width=10e-12):
    """{node: array of g(phase) in rad/C}, the period T and the supply power, from injected charge at each phase."""
    probe = tap_edges(folder, "period", vdd, code, settle + 15e-9)
    late = probe[probe > settle]
    if len(late) < 4:
        raise FreqError("the ring gives too few TAP edges to set the injection times")
    period = np.diff(late).mean()
    start = late[1]
    tend = start + (phases * spacing + 6) * period
    ref, (t_i, i_vdd) = tap_edges(folder, "reference", vdd, code, tend, current=True)
    whole = (t_i >= ref[-11]) & (t_i <= ref[-1])
    power = vdd * abs(np.trapezoid(i_vdd[whole], t_i[whole]) / (t_i[whole][-1] - t_i[whole][0]))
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


def noise(folder, vdd, code, node, f0, offset):
    """Short-circuit noise current into the node at the frozen point, single-sided, in A^2/Hz.

    Returns ({group: (S(f0), S(offset))}, flicker S(offset)): each device's sources summed into its group."""
    log = ngspice(folder, "op", sources(vdd, code) + f".op\n.control\nrun\nprint v({node})\n.endc")
    value = [line.split("=")[1] for line in log.splitlines() if line.strip().lower().startswith(f"v({node.lower()})")]
    if not value:
        raise SimError(f"the operating point printed no v({node})")
    vnode = float(value[0])
    tag = node.replace(".", "_")
    body = sources(vdd, code, f"VHOLD {node} 0 DC {vnode} AC 1\nHSENSE NSENSE 0 VHOLD 1\n") + (
        f".noise v(NSENSE) VHOLD dec 10 {offset / 10:g} {f0 * 3:g} 1\n.control\nrun\nsetplot noise1\n"
        f"set wr_vecnames\nset wr_singlescale\nwrdata noise_{tag}.txt all\n.endc")
    ngspice(folder, f"noise_{tag}", body)
    path = folder / f"noise_{tag}.txt"
    names = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    f = data[:, 0]

    def at(column, freq):
        return float(np.interp(np.log(freq), np.log(f), data[:, column] ** 2))

    # the listed blocks' netlist last, so that a drawn block's extraction stands in for its schematic
    groups = devices([*sorted((ROOT / "analog").glob("*.spice")), os.environ["SIGNOFF_NETLIST"]])
    shares = {group: [0.0, 0.0] for group in GROUPS}
    flicker, total = 0.0, None
    for column, name in enumerate(names):
        if name == "onoise_spectrum":
            total = (at(column, f0), at(column, offset))
        part = re.fullmatch(r"onoise_n\.(.+)\.nsg13_lv_[np]mos_(\w+)", name)
        if not part:
            continue
        group = groups.get(part.group(1), "other")
        shares[group][0] += at(column, f0)
        shares[group][1] += at(column, offset)
        if name.endswith("_flicker"):
            flicker += at(column, offset)
    if total is None:
        raise SimError(f"the noise run at {node} wrote no onoise_spectrum")
    return total, shares, flicker


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--nodes", required=True, help="the distinct ring nodes as the top level names them, each "
                        "with the number of ring nodes it stands for: xdut.xcore.r1*3")
    parser.add_argument("--offset", type=float, default=1e6)
    parser.add_argument("--phases", type=int, default=10, help="phases of the ISF a node")
    parser.add_argument("--spacing", type=int, default=4, help="periods between injections")
    parser.add_argument("--dq", type=float, default=1e-15, help="injected charge (C)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    weights = {}
    for item in args.nodes.split(","):
        node, _, count = item.strip().partition("*")
        weights[node] = int(count or 1)
    try:
        g, period, power = isf(folder, vdd, args.code, list(weights), args.phases, args.spacing, args.dq)
        total, parts, flicker_part = 0.0, {group: 0.0 for group in GROUPS}, 0.0
        for node, weight in weights.items():
            (s_white, s_offset), shares, flicker = noise(folder, vdd, args.code, node, 1 / period, args.offset)
            g_rms2, g_dc = np.mean(g[node] ** 2), np.mean(g[node])
            total += weight * (g_rms2 * s_white + g_dc ** 2 * max(s_offset - s_white, 0.0))
            for group, (white, at_offset) in shares.items():
                parts[group] += weight * (g_rms2 * white + g_dc ** 2 * max(at_offset - white, 0.0))
            flicker_part += weight * g_dc ** 2 * flicker
            print(f"isf node {node} (x{weight}): g_rms {np.sqrt(g_rms2):.4g} rad/C, g_dc {g_dc:.4g} rad/C, "
                  f"noise {np.sqrt(s_white):.3g} A/rtHz white, {np.sqrt(s_offset):.3g} A/rtHz at the offset")
    except (SimError, FreqError) as error:
        print(f"pnoise.py: {error}", file=sys.stderr)
        return 1
    level = 10 * np.log10(total / (2 * (2 * np.pi * args.offset) ** 2))
    f0 = 1 / period
    bound = 10 * np.log10(7.33 * 1.380649e-23 * (temp + 273.15) / power * (f0 / args.offset) ** 2)
    for group in GROUPS:
        print(f"share of {group}: {parts[group] / total * 100:.1f} %")
    print(f"flicker share at the offset: {flicker_part / total * 100:.2f} %")
    print(f"power {power * 1e6:.1f} uW; inverter-ring bound 10 log(7.33 kT/P (f0/df)^2): {bound:.2f} dBc/Hz")
    print(f"pn_1mhz_dbc = {level:.2f}")
    print(f"f_mhz = {f0 / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
