#!/usr/bin/env python3
# ==========================================================================================
# stage_tables.py    Delay table of one stage bench run
# ==========================================================================================
"""Turns a run of the stage bench (stage.txt, clock.txt), one of the enable bench (enable.txt) and one of the start
bench (start.txt), ngspice wrdata, into the model's table file.

stage.txt holds the code read back from the pins (codemon) and each ring position k's input A and output Y. The
chain's drivers run as a loop, so each A has an edge every half period, and the code steps every three half
periods. In each code's segment [s, e) the first sixth (half a half period) carries the code lines' settling; of
the A edges after it whose Y edge comes before e, each position's last falling one gives the rise delay, t(Y rises through VDD/2) - t(A falls through VDD/2),
and its last rising one the fall delay; both at 50 %. The ring period at a code is the sum of the ten delays.

clock.txt holds the clock path on the chain's tap (CK, Q, CLK_OUT, CKDIV), enable.txt the enable replica (EN, Q, ENL
and the NAND's output R0), whose code is n in the window [n tcode, (n + 1) tcode). The clock buffer's delays are kept
for each code, taken as the stage delays are: the tap's edge is slower at the low codes, and the buffer's delay from
it runs from 0.26 ns at code 0 to 0.16 ns at code 63 at tt. The rest of the clock path's delays are averaged over the
run and the replica's over its windows, except the NAND's EN-to-output fall, which goes through the footer as the
code gates open and is kept for each code.

start.txt holds the start replica (EN, ENL and the tap of a ring core of its own), at code 0 and then at each bit
alone, 2^k in window k + 1 of START_TCODE. The code lines come up with ENL, so the ring's first cycle, from ENL's
rise to the tap's first rise, is slower than the settled delays say: each bit's network opens some time tau_k after
ENL, and until then the ring runs at the speed of the code without that bit. The start excess at a code is the
replica's EN-to-tap time less the table's (en_enl_rise, enl_nand_fall and the nine arcs to the tap's rise); at code
0 it is e0, and each bit k set in the code adds tau_k (1 - T(code) / T(code - 2^k)), T the table's ring period, with
tau_k from the window of bit k alone. The model spreads the excess over the first cycle's arcs (start_excess).
"""

import argparse
import shlex
import sys
from pathlib import Path

import numpy as np

POSITIONS = ("n", "1", "2", "3", "4")
STAGE_COLUMNS = [f"{p}_{d}" for p in POSITIONS for d in ("rise", "fall")]
CODE_COLUMNS = STAGE_COLUMNS + ["enl_nand_fall", "tap_ck_rise", "tap_ck_fall", "start_excess"]
# the first cycle's arcs after the NAND's release, in order: R1 rises, R2 falls, ... the tap rises
FIRST_CYCLE = ("1_rise", "2_fall", "3_rise", "4_fall", "n_rise", "1_fall", "2_rise", "3_fall", "4_rise")
# the start replica's windows (benches/stage_start.sp): code 0, then 2^k in window k + 1
START_CODES = (0, 1, 2, 4, 8, 16, 32)
START_TCODE = 10e-9
FIXED = ("en_enl_rise", "q_enl_fall", "ck_q_rise", "ck_q_fall",
         "q_out_rise", "q_out_fall", "q_div_rise", "q_div_fall")
CODES = 64


class TableError(Exception):
    """A run that cannot give a whole table: a missing file, column or edge."""


# ---------------------------------------------------------------------------------------------------------------
# Waves and crossings

def read_waves(path, names):
    """{name: (time, value)} from a wrdata file whose column pairs are the vectors in names."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 3:
        raise TableError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                         f"{2 * len(names)} columns expected")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(names)}


def crossings(t, v, level):
    """(times, directions) where v crosses level, linearly interpolated; direction +1 rising, -1 falling."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v >= level
    k = np.nonzero(above[1:] != above[:-1])[0]
    times = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return times, np.where(above[k + 1], 1, -1)


def edge_in(edges, direction, start, stop):
    """The single edge of the given direction in [start, stop); None when there is none or more than one."""
    times, dirs = edges
    found = times[(dirs == direction) & (times >= start) & (times < stop)]
    return found[0] if len(found) == 1 else None


def delay(edges_in, dir_in, edges_out, dir_out, start, stop):
    """Output edge minus input edge in one window, or None."""
    a, b = edge_in(edges_in, dir_in, start, stop), edge_in(edges_out, dir_out, start, stop)
    return None if a is None or b is None else b - a


# ---------------------------------------------------------------------------------------------------------------
# Table

def segments(t, codemon):
    """{code: (start, end)} of the longest stretch of each code read back from the pins (-1: none).

    The ripple count's carries show other codes on the pins for some ps, and its wrap to 64 shows code 0 again
    at the end of a run: only the longest stretch of a code counts."""
    key = np.rint(codemon).astype(int)
    cut = np.flatnonzero(np.diff(key)) + 1
    starts, ends = np.r_[0, cut], np.r_[cut, len(t) - 1]
    found = {}
    for a, b in zip(starts, ends):
        code = int(key[a])
        if code >= 0 and (code not in found or t[b] - t[a] > found[code][1] - found[code][0]):
            found[code] = (t[a], t[b])
    return found


def last_pair(edges_in, dir_in, edges_out, dir_out, start, stop):
    """Delay of the last input edge of dir_in in [start, stop) whose output edge of dir_out also comes before stop.

    An output edge after stop may already see the next code on its way through the code lines."""
    times, dirs = edges_in
    out_times, out_dirs = edges_out
    out_times = out_times[out_dirs == dir_out]
    for when in times[(dirs == dir_in) & (times >= start) & (times < stop)][::-1]:
        after = out_times[out_times > when]
        if len(after) and after[0] < stop:
            return after[0] - when
    return None


def first_cycle(rows):
    """Sum of the first cycle's nine arcs after the NAND's release, at each code, in the rows' unit."""
    return np.asarray(rows)[:, [STAGE_COLUMNS.index(name) for name in FIRST_CYCLE]].sum(axis=1)


def start_excess(rows, en_enl_rise, en_tap):
    """The start excess at each code, from the replica's EN-to-tap time at START_CODES ({code: s}).

    e0 at code 0; each bit k of a code adds tau_k (1 - T(code) / T(code - 2^k)): while bit k's network is still
    opening, for tau_k after ENL, the ring runs at the speed of the code without it."""
    ring = period(rows)
    settled = en_enl_rise + rows[:, CODE_COLUMNS.index("enl_nand_fall")] + first_cycle(rows)
    excess = {code: en_tap[code] - settled[code] for code in START_CODES}
    tau = {}
    for k in range(6):
        bit = 1 << k
        share = 1 - ring[bit] / ring[0]
        if share <= 0:
            raise TableError(f"the ring is not faster at code {bit} than at code 0: no opening time for bit {k}")
        tau[k] = (excess[bit] - excess[0]) / share
    return np.array([excess[0] + sum(tau[k] * (1 - ring[n] / ring[n - (1 << k)]) for k in range(6) if n >> k & 1)
                     for n in range(CODES)])


def build(folder, enable_folder, start_folder, tcode, vdd):
    """(per-code rows, fixed delays) in seconds from the stage bench's, the enable bench's and the start bench's run
    folders."""
    stage = read_waves(Path(folder) / "stage.txt",
                       ["codemon"] + [f"{s}{p}" for p in POSITIONS for s in ("a", "y")])
    clock = read_waves(Path(folder) / "clock.txt", ["ck", "q", "clk_out", "ckdiv"])
    enable = read_waves(Path(enable_folder) / "enable.txt", ["enr", "qr", "enlr", "r0r"])
    start = read_waves(Path(start_folder) / "start.txt", ["ens", "enls", "taps"])
    mid = vdd / 2
    waves = {name: wave for name, wave in {**stage, **clock, **enable, **start}.items() if name != "codemon"}
    edges = {name: crossings(*wave, mid) for name, wave in waves.items()}
    found = segments(*stage["codemon"])
    missing = [n for n in range(CODES) if n not in found]
    if missing:
        raise TableError(f"the run holds no segment at codes {missing[:8]}: the chain's count stopped early")
    rows = np.full((CODES, len(CODE_COLUMNS)), np.nan)
    for n in range(CODES):
        start, stop = found[n]
        # the first of the four half periods: the code lines and the rails VP and A settle within it
        settled = start + (stop - start) / 4
        for k, p in enumerate(POSITIONS):
            rows[n, 2 * k] = last_pair(edges[f"a{p}"], -1, edges[f"y{p}"], +1, settled, stop) or np.nan
            rows[n, 2 * k + 1] = last_pair(edges[f"a{p}"], +1, edges[f"y{p}"], -1, settled, stop) or np.nan
        # the clock buffer on the tap, at this code's edge rate
        rows[n, CODE_COLUMNS.index("tap_ck_rise")] = last_pair(edges["y4"], +1, edges["ck"], +1, settled, stop) or np.nan
        rows[n, CODE_COLUMNS.index("tap_ck_fall")] = last_pair(edges["y4"], -1, edges["ck"], -1, settled, stop) or np.nan
    fixed = {name: [] for name in FIXED}
    for n in range(CODES):
        start, stop = n * tcode, (n + 1) * tcode
        rows[n, CODE_COLUMNS.index("enl_nand_fall")] = delay(edges["enlr"], +1, edges["r0r"], -1, start, stop) or np.nan
        # the start's and the stop's latch arcs of the enable replica
        fixed["en_enl_rise"].append(delay(edges["enr"], +1, edges["enlr"], +1, start, stop))
        fixed["q_enl_fall"].append(delay(edges["qr"], -1, edges["enlr"], -1, start, stop))
    # the clock path after the buffer, from each CK edge to the next Q edge and so on down the path
    arcs = {"ck_q_rise": ("ck", +1, "q", +1), "ck_q_fall": ("ck", +1, "q", -1),
            "q_out_rise": ("q", +1, "clk_out", +1), "q_out_fall": ("q", -1, "clk_out", -1),
            "q_div_rise": ("q", +1, "ckdiv", +1), "q_div_fall": ("q", -1, "ckdiv", -1)}
    for name, (a, dir_a, b, dir_b) in arcs.items():
        times_a = edges[a][0][edges[a][1] == dir_a]
        times_b = edges[b][0][edges[b][1] == dir_b]
        # each input edge's first output edge, when it comes before the next input edge of that direction
        index = np.searchsorted(times_b, times_a)
        keep = index < len(times_b)
        follow = np.r_[times_a[1:], np.inf]
        output = times_b[np.minimum(index, len(times_b) - 1)]
        keep &= output < follow
        fixed[name] = list(output[keep] - times_a[keep])
    delays = rows[:, :-1]
    bad = [(n, CODE_COLUMNS[c]) for n, c in zip(*np.nonzero(np.isnan(delays)))]
    if bad:
        raise TableError(f"{len(bad)} stage delays not found, the first at code {bad[0][0]} ({bad[0][1]})")
    if (delays <= 0).any():
        raise TableError("a stage delay is not positive")
    means = {}
    for name in FIXED:
        values = [v for v in fixed[name] if v is not None]
        # the replica's arcs come once a window; the clock path's once or twice a code
        if len(values) < CODES // 2:
            raise TableError(f"{name} found {len(values)} times, at least {CODES // 2} expected")
        means[name] = float(np.mean(values))
    # the start replica: in each window, EN's rise and the tap's first rise after it
    en_tap = {}
    for window, code in enumerate(START_CODES):
        begin, end = window * START_TCODE, (window + 1) * START_TCODE
        en_rise = edge_in(edges["ens"], +1, begin, end)
        times, dirs = edges["taps"]
        tap = times[(dirs == 1) & (times > (en_rise if en_rise is not None else end)) & (times < end)]
        if en_rise is None or not len(tap):
            raise TableError(f"the start replica's EN-to-tap time not found at code {code} (window {window})")
        en_tap[code] = tap[0] - en_rise
    rows[:, -1] = start_excess(rows, means["en_enl_rise"], en_tap)
    if (first_cycle(rows[:, :-1]) + rows[:, -1] <= 0).any():
        raise TableError("a start excess leaves the first cycle no time")
    return rows, means


def write(path, rows, fixed, command, corner):
    """The table file: the command, the fixed delays, then one line a code; delays in ns."""
    lines = [f"# made by: {command}",
             f"# stage delays of each ring position at each code, corner {corner}; all delays in ns",
             "# fixed: " + " ".join(FIXED),
             "fixed " + " ".join(f"{fixed[name] * 1e9:.6f}" for name in FIXED),
             "# code " + " ".join(CODE_COLUMNS)]
    lines += [f"{n:2d} " + " ".join(f"{value * 1e9:.6f}" for value in row) for n, row in enumerate(rows)]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """(rows in ns as a 64 x 14 array, {fixed name: ns}) from a table file; any malformed line is a TableError."""
    rows, fixed = {}, None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "fixed":
                values = [float(w) for w in words[1:]]
                if len(values) != len(FIXED):
                    raise ValueError(f"{len(values)} fixed delays, {len(FIXED)} expected")
                fixed = dict(zip(FIXED, values))
            else:
                code, values = int(words[0]), [float(w) for w in words[1:]]
                if len(values) != len(CODE_COLUMNS) or not 0 <= code < CODES or code in rows:
                    raise ValueError("bad code line")
                rows[code] = values
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from None
    if fixed is None or len(rows) != CODES:
        raise TableError(f"{path}: {len(rows)} code lines and {'a' if fixed else 'no'} fixed line")
    return np.array([rows[n] for n in range(CODES)]), fixed


def period(rows):
    """Ring period at each code: the sum of the five positions' rise and fall delays."""
    return np.asarray(rows)[:, :len(STAGE_COLUMNS)].sum(axis=1)


def run_vdd(folder):
    """The supply of a signoff run, from its deck's first line ("* run at tt, 1.2 V, 27 C")."""
    try:
        first = (Path(folder) / "run.sp").read_text().splitlines()[0]
    except (OSError, IndexError) as error:
        raise TableError(f"cannot read the run's deck in {folder}: {error}") from None
    words = first.replace(",", " ").split()
    if "V" not in words[1:]:
        raise TableError(f"no supply in the first line of {folder}/run.sp: {first}")
    return float(words[words.index("V") - 1])


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="the stage bench's run folder (stage.txt, clock.txt)")
    parser.add_argument("enable", help="the enable bench's run folder (enable.txt)")
    parser.add_argument("start", help="the start bench's run folder (start.txt)")
    parser.add_argument("--out", required=True, help="table file to write")
    parser.add_argument("--tcode", type=float, default=2.4e-9, help="the enable replica's code window, s")
    parser.add_argument("--vdd", type=float, help="the run's supply; by default read from its deck's first line")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--command", help="the command that made the run, for the table's first line")
    args = parser.parse_args()
    try:
        vdd = args.vdd if args.vdd is not None else run_vdd(args.folder)
        rows, fixed = build(args.folder, args.enable, args.start, args.tcode, vdd)
    except TableError as error:
        print(f"stage_tables: {error}", file=sys.stderr)
        return 1
    command = args.command or " ".join(shlex.quote(word) for word in sys.argv)
    write(args.out, rows, fixed, command, args.corner)
    ring = period(rows)
    print(f"period_code0_ns = {ring[0] * 1e9:.4f}")
    print(f"period_code63_ns = {ring[-1] * 1e9:.4f}")
    print(f"start_excess_code63_ns = {rows[-1, -1] * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
