#!/usr/bin/env python3
# ==========================================================================================
# gmid.py    gm/ID, on-conductance and delay tables of sg13_lv
# ==========================================================================================
"""Sizing tables for silringclockgen from sg13_lv device sweeps in ngspice.

Writes, for the five corners of the specification:
  sizing/gmid_nmos.csv, sizing/gmid_pmos.csv   gm/ID and ID/W against L at a few VGS (VDS = VDD/2, W = 1 um)
  sizing/gon.csv                               full-drive on-conductance per square g_on*L/W (VGS = VDD,
                                               VDS = 20 mV) and off current per um (VGS = 0, VDS = VDD)
                                               against L, at W = 0.15 um (the binary switches' width)
  sizing/inv_fo1.csv                           delay of a self-loaded (fan-out-of-one) minimum inverter
  sizing/cgate.csv                             gate capacitance per um^2 (line loads of the code drivers)

Usage: python3 scripts/gmid.py [--out DIR] [--corners tt,ss_hot,...]
It runs `ngspice -b` itself (one thread) in a temporary folder and exits non-zero with a message if
ngspice fails or prints no value.
"""
import argparse
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

# the environment names the kit's place (PDK_ROOT); without it main() stops with a message
PDK_ROOT = os.environ.get("PDK_ROOT", "")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")
LIB = os.path.join(KIT, "models", "cornerMOSlv.lib")
OSDI = os.path.join(KIT, "osdi", "psp103.osdi")

# name: (model section, VDD, temperature C) -- the specification's corner table
CORNERS = {
    "tt": ("mos_tt", 1.20, 27),
    "ss_hot": ("mos_ss", 1.08, 85),
    "ss_cold": ("mos_ss", 1.08, 0),
    "ff_cold": ("mos_ff", 1.32, 0),
    "ff_hot": ("mos_ff", 1.32, 85),
}
# channel lengths swept (um): from minimum to the longest binary switch considered
LENGTHS = [0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.0, 7.0, 10.0]  # 10 um: model limit
VGS_LIST = [0.4, 0.5, 0.6, 0.8, 1.0]  # overdrive points for gm/ID (V)
W_GMID = 1.0    # um
W_SWS = [0.15, 0.3, 0.6, 1.2]  # um: minimum width (binary switches) and the wider top bits
VDS_ON = 0.02   # V, small-signal drain bias for on-conductance


def run_ngspice(deck, workdir, name):
    path = os.path.join(workdir, name + ".cir")
    with open(path, "w") as f:
        f.write(deck)
    try:
        res = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True,
                             timeout=600)
    except FileNotFoundError:
        sys.exit("gmid.py: ngspice not found on PATH")
    except subprocess.TimeoutExpired:
        sys.exit("gmid.py: ngspice timed out on " + name)
    out = res.stdout + res.stderr
    if res.returncode != 0:
        sys.exit("gmid.py: ngspice failed on %s (exit %d):\n%s" % (name, res.returncode, out[-2000:]))
    return out


def header(corner):
    sec, vdd, temp = CORNERS[corner]
    return ("* gmid.py sweep, corner %s\n.lib %s %s\n.temp %g\n.param vdd=%g\n"
            ".options method=gear reltol=1e-4\n" % (corner, LIB, sec, temp, vdd))


def dc_deck(corner, W_SW):
    """All lengths side by side: gm/ID devices swept in VGS; switch devices at fixed full drive."""
    _, vdd, _ = CORNERS[corner]
    lines = [header(corner)]
    lines.append("Vdd vdd 0 {vdd}\nVg g 0 0\nVdh dh 0 {vdd/2}\nVdhp dhp 0 {vdd/2}\n")
    lines.append("Von don 0 %g\nVonp donp 0 {vdd-%g}\nVoff doff 0 {vdd}\n" % (VDS_ON, VDS_ON))
    vecs = []
    for i, L in enumerate(LENGTHS):
        # gm/ID: nmos source at 0, pmos source at vdd (gate gp = vdd - vg)
        lines.append("Xn%d dh g 0 0 sg13_lv_nmos w=%gu l=%gu\n" % (i, W_GMID, L))
        lines.append("Xp%d dhp gp vdd vdd sg13_lv_pmos w=%gu l=%gu\n" % (i, W_GMID, L))
        # on-conductance at full drive, minimum width
        lines.append("Vmn%d don mn%d 0\nXon%d mn%d vdd 0 0 sg13_lv_nmos w=%gu l=%gu\n" % (i, i, i, i, W_SW, L))
        lines.append("Vmp%d donp mp%d 0\nXop%d mp%d 0 vdd vdd sg13_lv_pmos w=%gu l=%gu\n" % (i, i, i, i, W_SW, L))
        # off current (channel + gate + junction seen at the drain), minimum width
        lines.append("Vfn%d doff fn%d 0\nXfn%d fn%d 0 0 0 sg13_lv_nmos w=%gu l=%gu\n" % (i, i, i, i, W_SW, L))
        lines.append("Vfp%d fp%d 0 0\nXfp%d fp%d vdd vdd vdd sg13_lv_pmos w=%gu l=%gu\n" % (i, i, i, i, W_SW, L))
    lines.append("Egp gp 0 vol='%g - v(g)'\n" % vdd)
    # drain currents of the gm/ID devices are read through per-device ammeters below
    body = "".join(lines)
    # replace shared drains with per-device ammeters for the gm/ID devices
    body2 = []
    for ln in body.splitlines(True):
        if ln.startswith("Xn") and " dh g " in ln:
            i = ln.split()[0][2:]
            body2.append("Van%s dh an%s 0\n" % (i, i) + ln.replace("dh g", "an%s g" % i, 1))
            vecs.append("i(Van%s)" % i)
        elif ln.startswith("Xp") and " dhp gp " in ln:
            i = ln.split()[0][2:]
            body2.append("Vap%s ap%s dhp 0\n" % (i, i) + ln.replace("dhp gp", "ap%s gp" % i, 1))
            vecs.append("i(Vap%s)" % i)
        else:
            body2.append(ln)
    sw = []
    for i in range(len(LENGTHS)):
        sw += ["i(Vmn%d)" % i, "i(Vmp%d)" % i, "i(Vfn%d)" % i, "i(Vfp%d)" % i]
    body = "".join(body2)
    body += ".control\ndc Vg 0 %g 0.01\nwrdata dc_%s.txt %s\n" % (vdd, corner, " ".join(vecs))
    body += "wrdata sw_%s.txt %s\n.endc\n.end\n" % (corner, " ".join(sw))
    return body


def inv_deck(corner):
    """Chain of minimum inverters, each loaded by the next (fan-out of one)."""
    lines = [header(corner), "Vdd vdd 0 {vdd}\n",
             "Vin in0 0 pulse(0 {vdd} 0.2n 20p 20p 1n 2n)\n"]
    n = 8
    for k in range(n):
        lines.append("Xp%d in%d in%d vdd vdd sg13_lv_pmos w=0.3u l=0.13u\n" % (k, k + 1, k))
        lines.append("Xn%d in%d in%d 0 0 sg13_lv_nmos w=0.15u l=0.13u\n" % (k, k + 1, k))
    # stage 5 (in4 -> in5), driven by a realistic edge and loaded by stage 6
    lines.append(".control\ntran 1p 3n\n"
                 "meas tran tphl trig v(in4) val={vdd/2} rise=1 targ v(in5) val={vdd/2} fall=1\n"
                 "meas tran tplh trig v(in4) val={vdd/2} fall=1 targ v(in5) val={vdd/2} rise=1\n"
                 "echo gmidval tphl $&tphl\necho gmidval tplh $&tplh\n.endc\n.end\n")
    return "".join(lines).replace("{vdd/2}", "%g" % (CORNERS[corner][1] / 2))


def cgate_deck(corner):
    """Gate capacitance per area: W = L = 1 um gates ramped 0 -> VDD in 1 ns (nmos: s/d/b at 0; pmos:
    s/d/b at VDD), C = i / (dV/dt), averaged over the ramp."""
    _, vdd, _ = CORNERS[corner]
    return (header(corner) + "Vdd vdd 0 {vdd}\nVg g 0 pwl(0 0 1n %g)\nVgp gp 0 pwl(0 0 1n %g)\n"
            "Xn 0 g 0 0 sg13_lv_nmos w=1u l=1u\nXp vdd gp vdd vdd sg13_lv_pmos w=1u l=1u\n"
            ".control\ntran 5p 1n\nlet cn = -i(Vg)/%g\nlet cp = -i(Vgp)/%g\n"
            "meas tran cna avg cn from=0.05n to=0.95n\nmeas tran cpa avg cp from=0.05n to=0.95n\n"
            "echo gmidval cn $&cna\necho gmidval cp $&cpa\n.endc\n.end\n" % (vdd, vdd, vdd * 1e9, vdd * 1e9))


def values(out):
    vals = {}
    for ln in out.splitlines():
        p = ln.split()
        if len(p) == 3 and p[0] == "gmidval":
            try:
                vals[p[1]] = float(p[2])
            except ValueError:
                pass
    return vals


def read_table(path, ncol):
    try:
        raw = np.loadtxt(path)
    except (OSError, ValueError) as e:
        sys.exit("gmid.py: no data from ngspice (%s): %s" % (path, e))
    raw = np.atleast_2d(raw)
    # wrdata writes (x, y) pairs for each vector
    if raw.shape[1] != 2 * ncol:
        sys.exit("gmid.py: unexpected columns in %s" % path)
    return raw[:, 0], raw[:, 1::2]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "sizing"))
    ap.add_argument("--corners", default=",".join(CORNERS))
    args = ap.parse_args()
    corners = args.corners.split(",")
    for c in corners:
        if c not in CORNERS:
            sys.exit("gmid.py: unknown corner %s" % c)
    if not PDK_ROOT:
        sys.exit("gmid.py: PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    if not os.path.exists(LIB):
        sys.exit("gmid.py: kit models not found at %s" % LIB)
    cmd = "python3 scripts/gmid.py" + ("" if args.corners == ",".join(CORNERS) else " --corners " + args.corners)
    stamp = "# generated by: %s\n" % cmd
    os.makedirs(args.out, exist_ok=True)
    nl = len(LENGTHS)
    gm_rows = {"nmos": [], "pmos": []}
    gon_rows, inv_rows, cg_rows = [], [], []
    tmp = tempfile.mkdtemp(prefix="gmid_")
    try:
        with open(os.path.join(tmp, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\nosdi %s\n" % OSDI)
        for c in corners:
            vdd = CORNERS[c][1]
            for W_SW in W_SWS:
                tag = "%s_w%g" % (c, W_SW)
                deck = dc_deck(c, W_SW).replace("_%s.txt" % c, "_%s.txt" % tag)
                run_ngspice(deck, tmp, "dc_" + tag)
                if W_SW == W_SWS[0]:  # gm/ID devices are the same in every width's deck
                    vg, cur = read_table(os.path.join(tmp, "dc_%s.txt" % tag), 2 * nl)
                    for kind, off in (("nmos", 0), ("pmos", 1)):
                        for i, L in enumerate(LENGTHS):
                            idr = np.abs(cur[:, 2 * i + off])
                            gm = np.gradient(idr, vg)
                            for vgs in VGS_LIST:
                                k = int(np.argmin(np.abs(vg - vgs)))
                                gm_rows[kind].append((c, L, vgs, gm[k] / idr[k], idr[k] / W_GMID * 1e6))
                _, sw = read_table(os.path.join(tmp, "sw_%s.txt" % tag), 4 * nl)
                row = sw[0]
                for i, L in enumerate(LENGTHS):
                    gn = abs(row[4 * i]) / VDS_ON
                    gp = abs(row[4 * i + 1]) / VDS_ON
                    ioffn = abs(row[4 * i + 2]) / W_SW * 1e9
                    ioffp = abs(row[4 * i + 3]) / W_SW * 1e9
                    gon_rows.append((c, W_SW, L, gn * L / W_SW * 1e6, gp * L / W_SW * 1e6,
                                     1.0 / gn / 1e3, 1.0 / gp / 1e3, ioffn, ioffp))
            out = run_ngspice(cgate_deck(c), tmp, "cg_" + c)
            cv = values(out)
            if "cn" not in cv or "cp" not in cv:
                sys.exit("gmid.py: ngspice printed no gate capacitance at %s:\n%s" % (c, out[-1500:]))
            cg_rows.append((c, cv["cn"] * 1e15, cv["cp"] * 1e15))
            out = run_ngspice(inv_deck(c), tmp, "inv_" + c)
            vals = values(out)
            if "tphl" not in vals or "tplh" not in vals:
                sys.exit("gmid.py: ngspice printed no inverter delay at %s:\n%s" % (c, out[-1500:]))
            inv_rows.append((c, vdd, vals["tphl"] * 1e12, vals["tplh"] * 1e12))
    finally:
        shutil.rmtree(tmp, ignore_errors=True)

    for kind in ("nmos", "pmos"):
        with open(os.path.join(args.out, "gmid_%s.csv" % kind), "w") as f:
            f.write(stamp)
            f.write("# sg13_lv_%s, W = %g um, |VDS| = VDD/2; gm/ID in 1/V, ID/W in uA/um\n" % (kind, W_GMID))
            f.write("corner,l_um,vgs_v,gm_id,id_w_ua_um\n")
            for r in gm_rows[kind]:
                f.write("%s,%g,%g,%.3f,%.4g\n" % r)
    with open(os.path.join(args.out, "gon.csv"), "w") as f:
        f.write(stamp)
        f.write("# full-drive switch, |VGS| = VDD, |VDS| = %g V: g_on*L/W in uS per square; r_on of one"
                " device of that W and L in kohm; off current (VGS = 0, |VDS| = VDD, drain side) in nA/um;"
                " the kit's model is fitted for L <= 10 um\n" % VDS_ON)
        f.write("corner,w_um,l_um,gsq_n_us,gsq_p_us,ron_n_kohm,ron_p_kohm,ioff_n_na_um,ioff_p_na_um\n")
        for r in gon_rows:
            f.write("%s,%g,%g,%.3f,%.3f,%.4g,%.4g,%.4g,%.4g\n" % r)
    with open(os.path.join(args.out, "inv_fo1.csv"), "w") as f:
        f.write(stamp)
        f.write("# minimum inverter (pmos w=0.3u, nmos w=0.15u, l=0.13u) driving one copy of itself\n")
        f.write("corner,vdd_v,tphl_ps,tplh_ps\n")
        for r in inv_rows:
            f.write("%s,%g,%.2f,%.2f\n" % r)
    with open(os.path.join(args.out, "cgate.csv"), "w") as f:
        f.write(stamp)
        f.write("# gate capacitance per area, W = L = 1 um, averaged over a 0 -> VDD gate ramp (nmos s/d/b at VSS,"
                " pmos s/d/b at VDD)\n")
        f.write("corner,cg_n_ff_um2,cg_p_ff_um2\n")
        for r in cg_rows:
            f.write("%s,%.2f,%.2f\n" % r)
    print("gmid.py: wrote %d corners to %s" % (len(corners), os.path.normpath(args.out)))


if __name__ == "__main__":
    main()
