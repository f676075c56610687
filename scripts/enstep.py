#!/usr/bin/env python3
# ==========================================================================================
# enstep.py    Pulses and ENL settling with EN stepped across the latch
# ==========================================================================================
"""Figures of the EN stepping benches from an ngspice binary raw file, printed as name = number.

Each case is one copy of the clock path, its vectors named CASE.en, CASE.enl, CASE.clk_out and CASE.ckdiv, where
CASE is x, a direction (f: EN falls, r: EN rises), a landmark (c: CK's fall, q: Q's rise), an underscore and the
nominal offset of EN's edge from the landmark in ps (m100 = -100 ps, z000 = 0, p005 = +5 ps). The landmarks are
the falls of REF.ck and the rises of REF.q of a reference copy that runs throughout. Times are 50 % crossings of
VDD, interpolated linearly.

- Offset: EN's crossing minus the nearest landmark of the case's kind. It must lie within half a step of the
  nominal offset (less the bench's early, when it moved its windows), or the bench did not place EN where its names
  say.
- Pulses: every whole high or low pulse of CLK_OUT and CKDIV that ends after EN's crossing, as a share of the
  CLK_OUT period (twice the reference's CK period). A runt counts as a pulse of width 0. A case whose ENL does not
  end within 10 % of its new rail, whose outputs rise after ENL has settled low or end above 30 % of VDD after EN
  falls, or give no whole high pulse after EN rises, counts as 0.
- ENL settling: from EN's crossing to ENL's last entry into the band within 10 % of its new rail (below 0.1 VDD
  after a fall, above 0.9 VDD after a rise). It includes the wait for the latch's open phase.
- ENL swing: from ENL's last exit from the band of its old rail to that entry, the time it spends between rails.
"""

import argparse
import glob
import gzip
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from freq import FreqError, pulse_widths  # noqa: E402

CASE = re.compile(r"^(x([fr])([cq])_([mpz])(\d{3}))\.(en|enl|clk_out|ckdiv)$")
SIGNALS = ("en", "enl", "clk_out", "ckdiv")


# ---------------------------------------------------------------------------------------------------------------
# Reading

def read_raw(path):
    """{name: values} of an ngspice binary raw file (gzip-compressed if its name ends in .gz) with one real plot;
    the scale is under 'time', voltages under their node's name."""
    try:
        with (gzip.open if str(path).endswith(".gz") else open)(path, "rb") as raw:
            blob = raw.read()
    except (OSError, EOFError) as error:
        raise FreqError(f"cannot read raw file {path}: {error}") from None
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise FreqError(f"{path} is not an ngspice binary raw file (no 'Binary:' line)")
    header = blob[:mark].decode("ascii", "replace").splitlines()
    fields, names = {}, []
    for k, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [re.sub(r"^v\((.*)\)$", r"\1", row.split()[1].lower()) for row in header[k + 1:] if row.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise FreqError(f"{path} holds complex data, not a transient")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise FreqError(f"{path} has no readable variable or point count") from None
    if len(names) != count or not names or names[0] != "time":
        raise FreqError(f"{path} lists {len(names)} variables, not {count} starting with time")
    payload = blob[mark + 8:]
    if len(payload) != 8 * count * points:
        raise FreqError(f"{path} holds {len(payload) / 8:g} values, not {count} x {points}")
    data = np.frombuffer(payload, dtype="<f8")
    if points < 3:
        raise FreqError(f"{path} holds {points} points: too few for any edge")
    data = data.reshape(points, count)
    return {name: data[:, k] for k, name in enumerate(names)}


# ---------------------------------------------------------------------------------------------------------------
# Crossings

def crossing_at(t, v, k, level):
    """The time where v crosses level between samples k and k + 1, interpolated linearly."""
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def crossings(t, v, level, direction):
    """Times where v crosses level upward (direction 1), downward (-1) or either way (0), interpolated."""
    above = v > level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction < 0:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        index = np.flatnonzero(above[1:] != above[:-1])
    return np.array([crossing_at(t, v, k, level) for k in index])


def final_entry(t, v, band, rising):
    """(last exit from the old rail's band, last entry into the new rail's band) of v, or None if v ends outside
    the new band. band is the share of VDD on each side; v is given as a share of VDD."""
    inside = v > 1 - band if rising else v < band
    if not inside[-1]:
        return None
    outside = np.flatnonzero(~inside)
    if len(outside) == 0:
        return t[0], t[0]
    k = outside[-1]
    level = 1 - band if rising else band
    entry = crossing_at(t, v, k, level)
    old = v < band if rising else v > 1 - band
    left = np.flatnonzero(old[:k + 1])
    if len(left) == 0:
        return t[0], entry
    j = left[-1]
    level = band if rising else 1 - band
    exit_ = crossing_at(t, v, j, level)
    return exit_, entry


# ---------------------------------------------------------------------------------------------------------------
# Figures

def cases_of(waves):
    """{case: {signal: values}, ...} with each case's direction, landmark and nominal offset (s)."""
    found = {}
    for name in waves:
        match = CASE.match(name)
        if match:
            case, direction, landmark, sign, digits, signal = match.groups()
            entry = found.setdefault(case, {"rising": direction == "r", "landmark": landmark,
                                            "nominal": {"m": -1, "p": 1, "z": 0}[sign] * int(digits) * 1e-12})
            entry[signal] = waves[name]
    if not found:
        raise FreqError("the run holds no case (vectors xDL_OFFSET.en, .enl, .clk_out, .ckdiv)")
    for case, entry in found.items():
        missing = [signal for signal in SIGNALS if signal not in entry]
        if missing:
            raise FreqError(f"case {case} lacks {', '.join(missing)}")
    return found


def reference_delays(waves, vdd, en_edges=(0.1e-9, 0.9e-9)):
    """The delays that the clock-path bench types into its corner tables, from its reference copy and its EN
    reference: CK_SRC's fall to CK's fall, CK_SRC's rise to Q's rise, EN_SRC's 50 % crossings (at en_edges) to the
    EN pin's, and the ring core's EN input (charge through VMC up to 95 % of VDD on ENRL, over 95 % of VDD). None
    when the run has no such vectors."""
    names = ("time", "ck_src", "xref.xp.ck", "xref.xp.q", "enr", "enrl", "i(vmc)")
    if any(name not in waves for name in names):
        return None
    t = waves["time"]

    def after(edges, sources):
        return float(np.median([edge - sources[sources < edge].max() for edge in edges if (sources < edge).any()]))

    ck = after(crossings(t, waves["xref.xp.ck"], vdd / 2, -1), crossings(t, waves["ck_src"], vdd / 2, -1))
    q = after(crossings(t, waves["xref.xp.q"], vdd / 2, 1), crossings(t, waves["ck_src"], vdd / 2, 1))
    rise, fall = crossings(t, waves["enr"], vdd / 2, 1), crossings(t, waves["enr"], vdd / 2, -1)
    high = crossings(t, waves["enrl"], 0.95 * vdd, 1)
    if len(rise) != 1 or len(fall) != 1 or len(high) < 1:
        raise FreqError("the EN reference did not rise and fall once")
    inside = t <= high[0]
    charge = float(np.trapezoid(waves["i(vmc)"][inside], t[inside]))
    return {"ck_fall_ps": ck * 1e12, "q_rise_ps": q * 1e12, "en_rise_ps": (rise[0] - en_edges[0]) * 1e12,
            "en_fall_ps": (fall[0] - en_edges[1]) * 1e12, "core_en_ff": charge / (0.95 * vdd) * 1e15}


def enstep(waves, vdd, reference="xref.xp", tolerance=2.5e-12, early=0.0):
    """Figures of one run and one row per case: (figures, rows)."""
    t = waves.get("time")
    ck, q = waves.get(f"{reference}.ck"), waves.get(f"{reference}.q")
    if t is None or ck is None or q is None:
        raise FreqError(f"the run lacks time, {reference}.ck or {reference}.q")
    landmarks = {"c": crossings(t, ck, vdd / 2, -1), "q": crossings(t, q, vdd / 2, 1)}
    falls = landmarks["c"]
    if len(falls) < 3 or len(landmarks["q"]) < 2:
        raise FreqError(f"the reference gave {len(falls)} CK falls and {len(landmarks['q'])} Q rises: too few")
    ring = float(np.median(np.diff(falls)))
    period = 2 * ring
    rows = []
    for case, entry in sorted(cases_of(waves).items()):
        rising = entry["rising"]
        ups, downs = crossings(t, entry["en"], vdd / 2, 1), crossings(t, entry["en"], vdd / 2, -1)
        if rising and (len(ups) != 1 or len(downs)) or not rising and (len(downs) != 1 or len(ups) > 1 or
                                                                          len(ups) and ups[0] > downs[0]):
            raise FreqError(f"case {case}: EN crosses half VDD {len(ups)} times up and {len(downs)} times down; the "
                            f"bench drives {'one rise' if rising else 'one fall, after at most one rise'}")
        edges = ups if rising else downs
        t_en = edges[0]
        marks = landmarks[entry["landmark"]]
        offset = t_en - marks[np.argmin(np.abs(marks - t_en))]
        nominal = entry["nominal"] - early
        if abs(offset - nominal) > tolerance:
            raise FreqError(f"case {case}: EN crosses {offset * 1e12:+.1f} ps from its landmark, not "
                            f"{nominal * 1e12:+.0f} ps")
        note, shortest = "", np.inf
        for signal in ("clk_out", "ckdiv"):
            pulses = pulse_widths(t, entry[signal], vdd)
            after = [(width, start, level) for width, start, level in pulses if start + width > t_en]
            for width, start, level in after:
                if width < shortest:
                    shortest = width
                    note = f"{signal.upper()} {'high' if level else 'low'} from {start * 1e9:.3f} ns"
            if rising and not any(level == 1 and start > t_en for width, start, level in after):
                shortest, note = 0.0, f"{signal.upper()} gave no whole high pulse after EN rose"
                break
        settle = final_entry(t, entry["enl"] / vdd, 0.1, rising)
        for signal in ("clk_out", "ckdiv"):
            if not rising and settle is not None and (entry[signal][-1] > 0.3 * vdd or
                                                      any(crossings(t, entry[signal], vdd / 2, 1) > settle[1])):
                shortest, note = 0.0, f"{signal.upper()} did not stop after EN fell"
        if settle is None:
            shortest, note = 0.0, "ENL ends outside its new rail's band"
            settle_time = swing = np.nan
        else:
            settle_time, swing = settle[1] - t_en, settle[1] - settle[0]
        if not np.isfinite(shortest):
            raise FreqError(f"case {case}: no whole pulse of CLK_OUT or CKDIV after EN's edge")
        rows.append({"case": case, "direction": "rise" if rising else "fall",
                     "error_ps": (offset - nominal) * 1e12,
                     "landmark": "CK fall" if entry["landmark"] == "c" else "Q rise", "offset_ps": offset * 1e12,
                     "min_pulse_pct": shortest / period * 100, "enl_settle_ns": settle_time * 1e9,
                     "enl_swing_ps": swing * 1e12, "note": note})
    errors = {}
    for row in rows:
        errors.setdefault(f"EN {row['direction']} at {row['landmark']}", []).append(row["error_ps"])
    print("enstep.py: mean offset error (ps): " + ", ".join(f"{group} {np.mean(values):+.2f}"
                                                            for group, values in sorted(errors.items())),
          file=sys.stderr)
    worst = min(rows, key=lambda row: row["min_pulse_pct"])
    print(f"enstep.py: {len(rows)} cases, CLK_OUT period {period * 1e12:.1f} ps; shortest pulse "
          f"{worst['min_pulse_pct']:.2f} % in {worst['case']} (EN {worst['direction']} {worst['offset_ps']:+.1f} ps "
          f"from {worst['landmark']}): {worst['note']}", file=sys.stderr)
    settled = [row for row in rows if np.isfinite(row["enl_settle_ns"])]
    delays = reference_delays(waves, vdd)
    if delays:
        print("enstep.py: reference: " + ", ".join(f"{name} {value:.1f}" for name, value in delays.items()),
              file=sys.stderr)
    figures = {"min_pulse_pct": worst["min_pulse_pct"]}
    if len(settled) == len(rows):
        slow = max(settled, key=lambda row: row["enl_settle_ns"])
        wide = max(settled, key=lambda row: row["enl_swing_ps"])
        print(f"enstep.py: longest ENL settling {slow['enl_settle_ns']:.3f} ns in {slow['case']}; longest swing "
              f"{wide['enl_swing_ps']:.1f} ps in {wide['case']}", file=sys.stderr)
        figures["enl_settle_ns"] = slow["enl_settle_ns"]
        figures["enl_swing_ps"] = wide["enl_swing_ps"]
    return figures, rows


def macro_landmarks(waves, vdd, settle_periods=4):
    """The whole macro's reference run (EN rises once and stays high): the CK fall that closes the enable latch's
    window (Q low) at least settle_periods ring periods after EN's rise, the Q rise after it, and the ring period."""
    t = waves["time"]
    rises = crossings(t, waves["en"], vdd / 2, 1)
    if len(rises) != 1 or len(crossings(t, waves["en"], vdd / 2, -1)):
        raise FreqError("the reference run's EN must rise once and stay high")
    falls = crossings(t, waves["xdut.ck"], vdd / 2, -1)
    q_rises = crossings(t, waves["xdut.q"], vdd / 2, 1)
    if len(falls) < 2 * settle_periods:
        raise FreqError(f"the reference run holds {len(falls)} CK falls: too few")
    ring = float(np.median(np.diff(falls)))
    for fall in falls[falls >= rises[0] + settle_periods * ring]:
        if np.interp(fall, t, waves["xdut.q"]) < vdd / 2 and (q_rises > fall).any():
            return {"land_c_ns": fall * 1e9, "land_q_ns": q_rises[q_rises > fall][0] * 1e9, "ring_ns": ring * 1e9}
    raise FreqError("the reference run holds no CK fall in a Q-low phase followed by a Q rise")


def macro(waves, vdd, land):
    """One whole-macro case: EN falls near the landmark at land (s), rises again once the ring has stopped. The
    figures as for the clock path's cases, over the pulses that end after EN's fall, and the fall's offset."""
    t = waves["time"]
    ups, downs = crossings(t, waves["en"], vdd / 2, 1), crossings(t, waves["en"], vdd / 2, -1)
    if len(ups) != 2 or len(downs) != 1 or not ups[0] < downs[0] < ups[1]:
        raise FreqError(f"EN crosses half VDD {len(ups)} times up and {len(downs)} times down; the bench drives a "
                        "rise, a fall and a rise")
    t_en, t_restart = downs[0], ups[1]
    falls = crossings(t, waves["xdut.ck"], vdd / 2, -1)
    falls = falls[falls < t_en]
    if len(falls) < 3:
        raise FreqError("the run holds too few CK falls before EN's fall")
    period = 2 * float(np.median(np.diff(falls)))
    window = (t >= t_en) & (t <= t_restart)
    settle = final_entry(t[window], waves["xdut.enl"][window] / vdd, 0.1, False)
    shortest, note = np.inf, ""
    for signal in ("clk_out", "ckdiv"):
        for width, start, level in pulse_widths(t, waves[signal], vdd):
            if start + width > t_en and width < shortest:
                shortest, note = width, f"{signal.upper()} {'high' if level else 'low'} from {start * 1e9:.3f} ns"
        ups_out = crossings(t, waves[signal], vdd / 2, 1)
        if settle is None or any((ups_out > settle[1]) & (ups_out < t_restart)):
            shortest, note = 0.0, f"{signal.upper()} did not stop after EN fell"
        elif not any(level == 1 and start > t_restart for width, start, level in pulse_widths(t, waves[signal], vdd)):
            shortest, note = 0.0, f"{signal.upper()} gave no whole high pulse after EN rose again"
    if not np.isfinite(shortest):
        raise FreqError("no whole pulse of CLK_OUT or CKDIV after EN's fall")
    print(f"enstep.py: EN falls {(t_en - land) * 1e12:+.1f} ps from the landmark; shortest pulse "
          f"{shortest / period * 100:.2f} %: {note}", file=sys.stderr)
    figures = {"min_pulse_pct": shortest / period * 100, "offset_ps": (t_en - land) * 1e12}
    if settle is not None:
        figures["enl_settle_ns"] = (settle[1] - t_en) * 1e9
        figures["enl_swing_ps"] = (settle[1] - settle[0]) * 1e12
    return figures


def run_parameters(run_sp):
    """{name: value} of the .param lines that signoff appends to a run's deck (after the deck's own)."""
    found = {}
    for line in open(run_sp):
        for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)(?=\s|$)", line) if line.startswith(".param") else []:
            found[name.lower()] = float(value)
    return found


def collect(folder, out, command, vdd):
    """Every whole-macro case under folder (signoff's run folders of enstep_macro, each with enstep_macro.raw),
    analysed again, and a Markdown table of the shortest pulse by code, landmark and offset to out. A run that
    cannot be read is listed as a failure."""
    rows, failures = [], []
    for raw in sorted(glob.glob(os.path.join(folder, "**", "enstep_macro.raw"), recursive=True)):
        params = run_parameters(os.path.join(os.path.dirname(raw), "run.sp"))
        if params.get("land", 0) <= 0:
            continue
        try:
            figures = macro(read_raw(raw), vdd, params["land"])
        except (FreqError, KeyError) as error:
            failures.append(f"{os.path.relpath(raw, folder)}: {error}")
            continue
        rows.append((int(params.get("code", -1)), params["land"], figures))
    for run_sp in sorted(glob.glob(os.path.join(folder, "**", "run.sp"), recursive=True)):
        if not os.path.exists(os.path.join(os.path.dirname(run_sp), "enstep_macro.raw")):
            failures.append(f"{os.path.relpath(run_sp, folder)}: no enstep_macro.raw (the run failed)")
    lines = [f"# EN stepped across the enable latch on the whole macro", "",
             f"Generated by: {command}", ""]
    if rows:
        lines += ["| code | landmark (ns) | runs | offsets (ps) | shortest pulse (%) | at offset (ps) | longest ENL "
                  "settling (ns) | longest ENL swing (ps) |", "|---|---|---|---|---|---|---|---|"]
        for code, land in sorted({(code, land) for code, land, _ in rows}):
            group = [figures for c, l, figures in rows if (c, l) == (code, land)]
            worst = min(group, key=lambda figures: figures["min_pulse_pct"])
            offsets = [figures["offset_ps"] for figures in group]
            lines.append(f"| {code} | {land * 1e9:.4f} | {len(group)} | {min(offsets):+.1f} to {max(offsets):+.1f} | "
                         f"{worst['min_pulse_pct']:.2f} | {worst['offset_ps']:+.1f} | "
                         f"{max(figures.get('enl_settle_ns', np.nan) for figures in group):.3f} | "
                         f"{max(figures.get('enl_swing_ps', np.nan) for figures in group):.1f} |")
    lines += ["", f"{len(rows)} cases read, {len(failures)} failures."] + [f"- {failure}" for failure in failures]
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if rows and not failures else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("mode", choices=["cases", "macro", "collect"], help="cases: the clock path's copies in one "
                        "run; macro: one whole-macro run (its reference when land is 0); collect: every whole-macro "
                        "run under a folder")
    parser.add_argument("raw", help="the binary raw file, or the folder for collect (relative paths are taken in "
                        "$SIGNOFF_DIR when it is set)")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--land", type=float, default=float(os.environ.get("SIGNOFF_LAND", "0")),
                        help="macro: the landmark's time (s); 0 for the reference run")
    parser.add_argument("--reference", default="xref.xp", help="cases: the reference copy's clock path, whose ck "
                        "and q give the landmarks")
    parser.add_argument("--tolerance", type=float, default=2.5e-12, help="cases: largest distance of EN's edge from "
                        "its nominal offset (s); half a step by default")
    parser.add_argument("--early", type=float, default=float(os.environ.get("SIGNOFF_EARLY", "0")),
                        help="cases: how far the bench moved its windows before the landmarks (s)")
    parser.add_argument("--csv", help="cases: also write one row per case to this file")
    parser.add_argument("--out", help="collect: the Markdown table to write")
    parser.add_argument("--command", default="make enstep_macro", help="collect: the command named in the table")
    args = parser.parse_args(argv)
    if not np.isfinite(args.vdd):
        parser.error("give --vdd (or run under signoff, which sets SIGNOFF_VDD)")
    here = os.environ.get("SIGNOFF_DIR", ".")
    path = args.raw if os.path.isabs(args.raw) else os.path.join(here, args.raw)
    if args.mode == "collect":
        if not args.out:
            parser.error("collect needs --out")
        return collect(path, args.out, args.command, args.vdd)
    try:
        waves = read_raw(path)
        if args.mode == "macro":
            figures = macro(waves, args.vdd, args.land) if args.land > 0 else macro_landmarks(waves, args.vdd)
            rows = []
        else:
            figures, rows = enstep(waves, args.vdd, args.reference.lower(), args.tolerance, args.early)
    except FreqError as error:
        print(f"enstep.py: {error}", file=sys.stderr)
        return 1
    if args.csv and rows:
        csv = args.csv if os.path.isabs(args.csv) else os.path.join(os.path.dirname(path), args.csv)
        with open(csv, "w") as out:
            out.write("# generated by: python3 scripts/enstep.py cases (the enstep bench's post step)\n")
            out.write("case,direction,landmark,offset_ps,min_pulse_pct,enl_settle_ns,enl_swing_ps,note\n")
            out.writelines(f"{row['case']},{row['direction']},{row['landmark']},{row['offset_ps']:.2f},"
                           f"{row['min_pulse_pct']:.3f},{row['enl_settle_ns']:.4f},{row['enl_swing_ps']:.1f},"
                           f"{row['note']}\n" for row in rows)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
