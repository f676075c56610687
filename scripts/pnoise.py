#!/usr/bin/env python3
"""Phase noise of the ring at an offset: device noise from .noise at a frozen operating point, combined with the
ring's impulse sensitivity function (ISF). A first-cut estimate; the pnoise bench runs it as its command.

    python3 scripts/pnoise.py --code 31 --nodes xdut.xcore.r0,... [--offset 1e6]

It reads $SIGNOFF_HEADER (models, corner, vdd) and $SIGNOFF_NETLIST (the listed blocks), works in $SIGNOFF_DIR, and
prints pn_1mhz_dbc (at --offset), f_mhz and one isf_rms line per node.

The estimate, for each ring node n (the ring nodes are those named by --nodes):
  1. ISF. A reference transient of the whole macro at the code, and one more for each node in which a charge dq
     is injected into that node at N phases of the period, M periods apart. Each injection moves the later TAP
     edges by dt; its phase shift is dphi = -2 pi dt / T, and g(phase) = dphi / dq is the ISF over q_max, in rad/C.
     Over the N phases: g_rms^2 = mean(g^2) and g_dc = mean(g).
  2. Noise. The ring's DC operating point is the frozen point where every stage sits at its switching voltage
     (the one DC solution of an odd loop, with EN high). Node n is held at its own DC voltage by a source whose
     current a noiseless 1 V/A current-controlled source reads, and .noise gives the single-sided short-circuit
     noise current S_n(f) into the node, thermal and flicker, of every device on it. Taking that noise at every
     phase of the cycle, while in the ring a stage is that noisy only while it switches, over-estimates the noise:
     the figure errs high.
  3. Phase noise (single-sided S_i, phase phi' = g i): S_phi(df) = S_i g^2 / (2 pi df)^2 and L = S_phi / 2, so
        L(df) = sum_n [ g_rms,n^2 S_n(f0) + g_dc,n^2 (S_n(df) - S_n(f0)) ] / (2 (2 pi df)^2)
     where S_n(f0), taken at the oscillation frequency, is the white part that every harmonic folds down, and the
     excess at the offset is flicker noise, which only the ISF's mean up-converts.
"""

import argparse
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
    deck.write_text(f"* pnoise: {name}\n.include \"{header}\"\n.include \"{netlist}\"\n"
                    f".include \"{ROOT}/analog/silringclockgen.spice\"\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "too small" in line
           or "aborted" in line]
    if done.returncode or bad:
        raise SimError(f"ngspice failed in {name}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


def sources(vdd, code, extra=""):
    bits = " ".join(f"VC{k} CODE{k} 0 {vdd * ((code >> k) & 1)}\n" for k in range(6))
    return (f"VDD VDD 0 {vdd}\nVEN EN 0 PWL(0 0 1n 0 1.1n {vdd})\n{bits}"
            f"XDUT EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CLK_OUT CKDIV VDD 0 silringclockgen\n"
            f"CPAD CLK_OUT 0 60f\nCCKDIV CKDIV 0 15f\n{extra}")


def tap_edges(folder, name, vdd, code, tend, extra=""):
    body = sources(vdd, code, extra) + (
        f".save v(xdut.tap)\n.options reltol=1e-5\n.tran 2p {tend}\n.control\nrun\nlinearize v(xdut.tap)\n"
        f"wrdata {name}.txt v(xdut.tap)\n.endc")
    ngspice(folder, name, body)
    return rising_edges(*read_wrdata(folder / f"{name}.txt", ["tap"])["tap"], vdd)


def isf(folder, vdd, code, nodes, phases, spacing, dq, settle=30e-9, width=10e-12):
    """{node: array of g(phase) in rad/C}, and the period T, from injected charge at each phase."""
    probe = tap_edges(folder, "period", vdd, code, settle + 30e-9)
    late = probe[probe > settle]
    if len(late) < 4:
        raise FreqError("the ring gives too few TAP edges to set the injection times")
    period = np.diff(late).mean()
    start = late[1]
    tend = start + (phases * spacing + 6) * period
    ref = tap_edges(folder, "reference", vdd, code, tend)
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
    return found, period


def noise(folder, vdd, code, node, f0, offset):
    """Single-sided short-circuit noise current into the node at the frozen point: (S(f0), S(offset)) in A^2/Hz."""
    log = ngspice(folder, "op", sources(vdd, code) + f".op\n.control\nrun\nprint v({node})\n.endc")
    value = [line.split("=")[1] for line in log.splitlines() if line.strip().lower().startswith(f"v({node.lower()})")]
    if not value:
        raise SimError(f"the operating point printed no v({node})")
    vnode = float(value[0])
    body = sources(vdd, code, f"VHOLD {node} 0 DC {vnode} AC 1\nHSENSE NSENSE 0 VHOLD 1\n") + (
        f".noise v(NSENSE) VHOLD dec 10 {offset / 10:g} {f0 * 3:g}\n.control\nrun\nsetplot noise1\n"
        f"wrdata noise_{node.replace('.', '_')}.txt onoise_spectrum\n.endc")
    ngspice(folder, f"noise_{node.replace('.', '_')}", body)
    data = np.loadtxt(folder / f"noise_{node.replace('.', '_')}.txt", ndmin=2)
    f, s = data[:, 0], data[:, 1] ** 2  # V^2/Hz of the 1 V/A sense = A^2/Hz into the node
    return float(np.interp(np.log(f0), np.log(f), s)), float(np.interp(np.log(offset), np.log(f), s))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--nodes", required=True, help="the ring nodes, as the top level names them (xdut.xcore.X)")
    parser.add_argument("--offset", type=float, default=1e6)
    parser.add_argument("--phases", type=int, default=12, help="phases of the ISF a node")
    parser.add_argument("--spacing", type=int, default=5, help="periods between injections")
    parser.add_argument("--dq", type=float, default=1e-15, help="injected charge (C)")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    nodes = [node.strip() for node in args.nodes.split(",")]
    try:
        g, period = isf(folder, vdd, args.code, nodes, args.phases, args.spacing, args.dq)
        total = 0.0
        for node in nodes:
            s_white, s_offset = noise(folder, vdd, args.code, node, 1 / period, args.offset)
            g_rms2, g_dc = np.mean(g[node] ** 2), np.mean(g[node])
            total += g_rms2 * s_white + g_dc ** 2 * max(s_offset - s_white, 0.0)
            print(f"isf node {node}: g_rms {np.sqrt(g_rms2):.4g} rad/C, g_dc {g_dc:.4g} rad/C, "
                  f"noise {np.sqrt(s_white):.3g} A/rtHz white, {np.sqrt(s_offset):.3g} A/rtHz at the offset")
    except (SimError, FreqError) as error:
        print(f"pnoise.py: {error}", file=sys.stderr)
        return 1
    level = 10 * np.log10(total / (2 * (2 * np.pi * args.offset) ** 2))
    print(f"pn_1mhz_dbc = {level:.2f}")
    print(f"f_mhz = {1 / period / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
