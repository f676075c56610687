#!/usr/bin/env python3
# ==========================================================================================
# freq.py    Frequency, start-up, steps and power from waveforms
# ==========================================================================================
"""Figures of the frequency and pulse benches from ngspice wrdata files, printed as name = number.

A wave file holds a time and a value column for each vector named with --names. The code applied to the macro is
read back from the pins through the benches' monitor vector codemon (-1 while EN is low), so a segment is a
stretch of time with one decoded code. Edges are found with hysteresis (30 % and 70 % of VDD around the 50 %
crossing) and interpolated linearly; a frequency is taken over whole periods.
"""

import argparse
import math
import os
import sys

import numpy as np


class FreqError(Exception):
    """A waveform that cannot give the figure asked for (too few edges, missing columns)."""


# ---------------------------------------------------------------------------------------------------------------
# Reading

def read_wrdata(path, names):
    """{name: (time, value)} from an ngspice wrdata file whose column pairs are the vectors in `names`."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FreqError(f"cannot read wave file {path}: {error}") from None
    if data.shape[1] != 2 * len(names):
        raise FreqError(f"{path} has {data.shape[1]} columns, but {len(names)} vectors (= {2 * len(names)} columns) were named")
    if data.shape[0] < 3:
        raise FreqError(f"{path} holds {data.shape[0]} samples: too few for any edge")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(names)}


# ---------------------------------------------------------------------------------------------------------------
# Edges and periods

def rising_edges(t, v, vdd, low=0.3, mid=0.5, high=0.7):
    """Times where v rises through mid*vdd, with hysteresis between low*vdd and high*vdd, interpolated."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    lo, md, hi = low * vdd, mid * vdd, high * vdd
    edges, armed, fired = [], False, False
    for k in range(1, len(v)):
        if v[k] < lo:
            armed, fired = True, False
        if armed and not fired and v[k - 1] < md <= v[k]:
            edges.append(t[k - 1] + (md - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))
            fired = True
        if fired and v[k] > hi:
            armed = False
    return np.array(edges)


def frequency(edges, t_from, t_to, least=3):
    """Mean frequency over whole periods between the first and last edge in [t_from, t_to]; least = edges needed."""
    inside = edges[(edges >= t_from) & (edges <= t_to)]
    if len(inside) < least:
        raise FreqError(f"{len(inside)} rising edges between {t_from * 1e9:.3f} ns and {t_to * 1e9:.3f} ns; "
                        f"at least {least} are needed for a frequency")
    return (len(inside) - 1) / (inside[-1] - inside[0]), inside


def segments(t, codemon):
    """[(code, start, end)] of stretches where the decoded code stays the same; disabled stretches (-1) left out."""
    key = np.rint(codemon).astype(int)
    cut = np.flatnonzero(np.diff(key)) + 1
    starts, ends = np.r_[0, cut], np.r_[cut - 1, len(t) - 1]
    return [(int(key[a]), t[a], t[b]) for a, b in zip(starts, ends) if key[a] >= 0]


def agree(f_tap, f_out, tolerance=1e-3):
    """The ring's tap and twice CLK_OUT must agree, or the divider drops or adds edges."""
    if abs(f_tap - 2 * f_out) > tolerance * f_tap:
        raise FreqError(f"f(TAP) = {f_tap / 1e6:.4f} MHz and 2 f(CLK_OUT) = {2 * f_out / 1e6:.4f} MHz "
                        f"differ by more than {tolerance * 100:g} %: the divider drops or adds edges")


def divides_by_two(tap, out, t_from):
    """Every CLK_OUT rising edge from t_from on comes two TAP rising edges after the one before it.

    Each CLK_OUT edge k is paired with TAP edge j0 + 2k, j0 the last TAP edge before the first CLK_OUT edge; its
    delay after that TAP edge, d_k, must not move from one CLK_OUT edge to the next by half a TAP period or more.
    A dropped divider edge moves it by a whole TAP period, an added one by minus one; a correct divider passes
    whatever its delay, also a delay close to one TAP period, where jitter lets a TAP edge fall on either side of
    a CLK_OUT edge. At the run's end, at most two CLK_OUT edges may lack their TAP edge (a delay of up to four
    TAP periods), and at most three TAP edges may follow the last paired one: more mean that CLK_OUT ran on, or
    stopped, without the ring. This checks the divider over the whole run, also where a code's window is too
    short for a frequency of CLK_OUT of its own."""
    tap, out = np.asarray(tap, float), np.asarray(out, float)
    if len(tap) < 3:
        raise FreqError(f"{len(tap)} rising edges of TAP in the run: too few to check the divider")
    out = out[(out >= t_from) & (out >= tap[0])]
    paired = np.searchsorted(tap, out[0], side="right") - 1 + 2 * np.arange(len(out)) if len(out) else out
    unpaired = int(np.count_nonzero(paired >= len(tap)))
    if unpaired > 2:
        raise FreqError(f"{unpaired} CLK_OUT edges from {out[len(out) - unpaired] * 1e9:.3f} ns on have no TAP edge "
                        f"left to pair with: the divider drops or adds edges")
    out, paired = out[: len(out) - unpaired], paired[: len(out) - unpaired].astype(int)
    if len(out) < 2:
        raise FreqError(f"{len(out)} paired rising edges of CLK_OUT after {t_from * 1e9:.3f} ns: too few to check "
                        f"the divider")
    delay = out - tap[paired]
    period = np.diff(tap)[np.minimum(paired, len(tap) - 2)]
    moved = np.abs(np.diff(delay)) >= 0.5 * np.minimum(period[:-1], period[1:])
    if np.any(moved):
        k = int(np.flatnonzero(moved)[0])
        raise FreqError(f"the CLK_OUT edge at {out[k + 1] * 1e9:.3f} ns lies {delay[k + 1] * 1e12:.1f} ps after its "
                        f"TAP edge, the one before it {delay[k] * 1e12:.1f} ps: the divider drops or adds edges")
    if unpaired == 0 and len(tap) - 1 - paired[-1] > 3:
        raise FreqError(f"{len(tap) - 1 - paired[-1]} TAP edges follow the last CLK_OUT edge at "
                        f"{out[-1] * 1e9:.3f} ns: the divider drops or adds edges")


def code_frequencies(waves, vdd, settle=0.0, skip=0.0, settle_periods=0, periods=None):
    """{code: (f_tap, f_out or None, (t_first, t_last))} for each enabled code segment.

    Each segment is measured from `settle` after its code changed, and never before `skip` (the start-up); then
    its first `settle_periods` TAP edges are left out too. f_out comes from CLK_OUT where the window holds a whole
    period of it, and must then agree with f_tap; the window (t_first, t_last) spans the largest even number of
    measured TAP periods, so that it is one or more whole periods of the divided waveform. A dict given as
    `periods` receives each code's measured TAP periods. Waves without clk_out (a bench of the ring core alone)
    give f_out None and no divider check."""
    tap = rising_edges(*waves["tap"], vdd)
    out = rising_edges(*waves["clk_out"], vdd) if "clk_out" in waves else None
    if out is not None:
        divides_by_two(tap, out, skip)
    found = {}
    for value, start, end in segments(*waves["codemon"]):
        begin = max(start + settle, skip)
        if end <= begin:
            continue
        inside = tap[(tap >= begin) & (tap <= end)][settle_periods:]
        if len(inside) < 3:
            raise FreqError(f"{len(inside)} settled rising edges of TAP at code {value} between "
                            f"{begin * 1e9:.3f} ns and {end * 1e9:.3f} ns; at least 3 are needed for a frequency")
        f_tap, _ = frequency(inside, inside[0], inside[-1])
        whole = inside[: 1 + 2 * ((len(inside) - 1) // 2)]
        f_out = None
        if out is not None and len(out[(out >= inside[0]) & (out <= end)]) >= 2:
            f_out, _ = frequency(out, inside[0], end, least=2)
            agree(f_tap, f_out)
        found[value] = (f_tap, f_out, (whole[0], whole[-1]))
        if periods is not None:
            periods[value] = np.diff(inside)
    return found


def mean_between(t, y, t_from, t_to):
    """Time average of y from t_from to t_to (trapezoidal, with the ends interpolated)."""
    inside = (t > t_from) & (t < t_to)
    tt = np.r_[t_from, t[inside], t_to]
    yy = np.r_[np.interp(t_from, t, y), y[inside], np.interp(t_to, t, y)]
    return np.trapezoid(yy, tt) / (t_to - t_from)


# ---------------------------------------------------------------------------------------------------------------
# Bench figures

def startup(waves, vdd, t0, skip=20e-9, last=10, least_ns=200):
    """Start-up after EN rises at t0 (specification, 'Definitions used by the benches').

    Periods of CLK_OUT between consecutive rising edges; the final period is the mean of the last `last`;
    max_err_pct is the largest |period - final| / final over periods that begin at t0 + skip or later."""
    t, clk = waves["clk_out"]
    if t[-1] - t0 < least_ns * 1e-9 * 0.999:
        raise FreqError(f"the run lasts {(t[-1] - t0) * 1e9:.1f} ns after EN; the definition needs at least {least_ns} ns")
    edges = rising_edges(t, clk, vdd)
    edges = edges[edges > t0]
    if len(edges) < last + 2:
        raise FreqError(f"{len(edges)} rising edges of CLK_OUT after EN: too few for a start-up figure")
    periods = np.diff(edges)
    final = periods[-last:].mean()
    late = periods[edges[:-1] >= t0 + skip]
    if len(late) == 0:
        raise FreqError("no CLK_OUT period begins 20 ns or more after EN")
    err = np.abs(periods - final) / final * 100
    late_err = err[edges[:-1] >= t0 + skip]
    # settle_ns: the start of the first period after which every period stays within 1 % of the final one
    bad = np.flatnonzero(err > 1.0)
    settle = (edges[bad[-1] + 1] if len(bad) else edges[0]) - t0
    tap_f, _ = frequency(rising_edges(*waves["tap"], vdd), edges[-last - 1], edges[-1])
    agree(tap_f, 1 / final)
    figures = {"max_err_pct": late_err.max(), "f_mhz": 2 / final / 1e6, "first_edge_ns": (edges[0] - t0) * 1e9,
               "settle_ns": settle * 1e9}
    if "i_vdd" in waves:
        ti, i = waves["i_vdd"]
        figures["i_ua"] = abs(mean_between(ti, i, edges[-last - 1], edges[-1])) * 1e6
    return figures


def ends(waves, vdd, settle=0.0, skip=0.0, settle_periods=0):
    """f at code 0 and code 63 (ring frequency from TAP), f(CLK_OUT) at 63, and the carries 15->16, 31->32.

    A carry's step is (f(high) - f(low)) / f(low) * 100; carry_step_pct is the smaller of those the run holds."""
    found = code_frequencies(waves, vdd, settle, skip, settle_periods)
    for need in (0, 63):
        if need not in found:
            raise FreqError(f"no settled stretch at code {need} in the run")
    if found[63][1] is None:
        raise FreqError("the code 63 window holds no whole period of CLK_OUT")
    figures = {"f_code0_mhz": found[0][0] / 1e6, "f_code63_mhz": found[63][0] / 1e6,
               "f_out63_mhz": found[63][1] / 1e6}
    steps = {f"step_{low}_{high}_pct": (found[high][0] - found[low][0]) / found[low][0] * 100
             for low, high in ((15, 16), (31, 32)) if low in found and high in found}
    if steps:
        figures |= steps | {"carry_step_pct": min(steps.values())}
    return figures


CARRIES = [(8 * k - 1, 8 * k) for k in range(1, 8)]  # the carries into bits 3-5: 7->8, 15->16, ... 55->56


def fit_periods(periods, k_from=2.0, k_to=200.0, k_step=0.05):
    """(a, b, K, rms relative error) of the fit T(code) = a + b / (K + code) to the periods of codes 0, 1, ...

    a is the fixed delay (self-loading, NAND, tap), b / (K + code) the switch-starved part and K the always-on
    devices' conductance in LSB. For each K on the grid from k_from to k_to, a and b are the least-squares
    line in 1 / (K + code); the K of the smallest rms error is kept. An optimum on the grid's edge is no fit."""
    period = np.asarray(periods, float)
    code = np.arange(len(period))
    if len(period) < 4 or not np.all(np.isfinite(period)) or np.any(period <= 0):
        raise FreqError(f"{len(period)} periods, or a period that is not positive: no fit of T = a + b / (K + code)")
    grid = np.arange(k_from, k_to + k_step / 2, k_step)
    best = None
    for k in grid:
        x = np.column_stack([np.ones(len(period)), 1 / (k + code)])
        (a, b), *_ = np.linalg.lstsq(x, period, rcond=None)
        err = np.sqrt(np.mean((x @ [a, b] - period) ** 2)) / period.mean()
        if best is None or err < best[3]:
            best = (a, b, k, err)
    if best[2] in (grid[0], grid[-1]):
        raise FreqError(f"the fit of T = a + b / (K + code) ends on its grid's edge (K = {best[2]:g}, grid "
                        f"{k_from:g} to {k_to:g}): the periods do not have that form")
    return best


def sweep(waves, vdd, settle=0.0, skip=0.0, settle_periods=0, target=480e6):
    """Steps between adjacent codes, the carries, the period fit, the windows' spread, and supply power.

    Step k: (f(k+1) - f(k)) / f(k) * 100; the carries of bits 3-5 are printed as step_7_8_pct ... step_55_56_pct
    and the smallest as min_carry_pct. fit_k and fit_f_pct: K and F = a / T(63) * 100 of the fit T(code) = a +
    b / (K + code) to the 64 ring periods. settle_spread_pct: in each code's window, (max - min) / mean of its
    measured TAP periods, the worst of the 64 codes (settle_spread_code). Power: VDD times the mean supply current
    over whole CLK_OUT periods."""
    periods = {}
    found = code_frequencies(waves, vdd, settle, skip, settle_periods, periods)
    missing = [k for k in range(64) if k not in found]
    if missing:
        raise FreqError(f"no settled stretch at codes {missing[:8]}{' ...' if len(missing) > 8 else ''}")
    f = np.array([found[k][0] for k in range(64)])
    steps = np.diff(f) / f[:-1] * 100
    code480 = int(np.argmin(np.abs(f - target)))
    figures = {"min_step_pct": steps.min(), "max_step_pct": steps.max(), "code480": code480,
               "worst_step_code": int(np.argmin(steps)), "largest_step_code": int(np.argmax(steps))}
    carries = {f"step_{low}_{high}_pct": steps[low] for low, high in CARRIES}
    figures |= carries | {"min_carry_pct": min(carries.values())}
    a, b, k, err = fit_periods(1 / f)
    figures |= {"fit_k": k, "fit_f_pct": a * f[63] * 100, "fit_rms_pct": err * 100}
    spread = np.array([np.ptp(periods[k]) / periods[k].mean() * 100 for k in range(64)])
    figures |= {"settle_spread_pct": spread.max(), "settle_spread_code": int(np.argmax(spread))}
    if "i_vdd" in waves:
        ti, i = waves["i_vdd"]
        a, b = found[code480][2]
        figures["p480_uw"] = vdd * abs(mean_between(ti, i, a, b)) * 1e6
    figures |= {f"f{k:02d}_mhz": f[k] / 1e6 for k in range(64)}
    return figures


def carries(waves, vdd, settle=0.0, skip=0.0, settle_periods=0, least=10, pairs=CARRIES):
    """The carries `pairs` (by default every carry of bits 3-5), each code taken over at least `least` TAP periods
    after its settling.

    A carry's step is (f(high) - f(low)) / f(low) * 100; min_carry_pct is the smallest of them.
    max_spread_pct is the largest spread of the single TAP periods inside one measured window, against their
    mean: a window that still holds the settling shows it."""
    found = code_frequencies(waves, vdd, settle, skip, settle_periods)
    tap = rising_edges(*waves["tap"], vdd)
    figures, spread = {}, 0.0
    for low, high in pairs:
        for code in (low, high):
            if code not in found:
                raise FreqError(f"no settled stretch at code {code} in the run")
            f_tap, _, (t_first, t_last) = found[code]
            periods = np.diff(tap[(tap >= t_first) & (tap <= t_last)])
            if len(periods) < least:
                raise FreqError(f"code {code} is measured over {len(periods)} TAP periods; at least {least} are needed")
            spread = max(spread, (periods.max() - periods.min()) * f_tap * 100)
        figures[f"step_{low}_{high}_pct"] = (found[high][0] - found[low][0]) / found[low][0] * 100
    figures["min_carry_pct"] = min(figures.values())
    figures["max_spread_pct"] = spread
    return figures


def codestep(waves, vdd, hold=30e-9, tail=15e-9, settle_band=1e-3, least=2):
    """Overshoot and settling of the ring's period across every code change of the run.

    Every code must be held for at least `hold`; its period is the mean of the whole TAP periods in the last `tail`
    of its hold, where it has settled. For each change, T_old is that period of the code before the change and T_new
    that of the code after it. overshoot_pct: the largest excursion of any period that ends inside the new code's
    hold outside [min(T_old, T_new), max(T_old, T_new)], as a share of the shorter of T_old and T_new; each change's
    line gives it as a share of |T_new - T_old| too. settle_ns: from the change to
    the start of the first period from which on every period of the hold is within settle_band of T_new. Both are
    the worst over all changes; each change is also printed on a line of its own."""
    tap = rising_edges(*waves["tap"], vdd)
    divides_by_two(tap, rising_edges(*waves["clk_out"], vdd), tap[0] if len(tap) else 0.0)
    stretches = [part for part in segments(*waves["codemon"]) if part[2] > part[1]]
    periods, starts = np.diff(tap), tap[:-1]

    held = []
    for code, t_start, t_end in stretches:
        if t_end - t_start < hold:
            raise FreqError(f"code {code} is held {(t_end - t_start) * 1e9:.3f} ns from {t_start * 1e9:.3f} ns; "
                            f"every code must be held at least {hold * 1e9:g} ns")
        last = periods[(starts >= t_end - tail) & (tap[1:] <= t_end)]
        if len(last) < least:
            raise FreqError(f"{len(last)} whole ring periods in the last {tail * 1e9:g} ns of code {code}'s hold at "
                            f"{t_start * 1e9:.3f} ns; at least {least} are needed for its period")
        held.append(last.mean())

    overshoot, settle, lines = 0.0, 0.0, []
    for (old, _, _), (new, t_change, t_end), t_old, t_new in zip(stretches, stretches[1:], held, held[1:]):
        interval = abs(t_new - t_old)
        if interval <= 1e-6 * t_old:
            raise FreqError(f"the change {old}->{new} at {t_change * 1e9:.3f} ns does not move the ring's period "
                            f"({t_old * 1e12:.3f} ps to {t_new * 1e12:.3f} ps): no interval to judge it against")
        after_mask = (tap[1:] > t_change) & (tap[1:] <= t_end)
        after, after_start = periods[after_mask], starts[after_mask]
        low, high = min(t_old, t_new), max(t_old, t_new)
        outside = np.maximum.reduce([np.zeros(len(after)), after - high, low - after])
        share = outside.max() / low * 100
        off = np.flatnonzero(np.abs(after / t_new - 1) > settle_band)
        settled_from = after_start[off[-1] + 1] if len(off) else after_start[0]
        wait = max(settled_from - t_change, 0.0)
        phase = (t_change - tap[tap <= t_change][-1]) / t_old
        lines.append(f"change {old}->{new} at {t_change * 1e9:.3f} ns, phase {phase:.2f} of the ring period, periods "
                     f"{t_old * 1e12:.2f} -> {t_new * 1e12:.2f} ps: overshoot {share:.3f} % of the shorter period "
                     f"({outside.max() * 1e12:.3f} ps, {outside.max() / interval * 100:.1f} % of the interval), "
                     f"settled after {wait * 1e9:.3f} ns")
        overshoot, settle = max(overshoot, share), max(settle, wait)
    if not lines:
        raise FreqError("the run holds no code change")
    for line in lines:
        print(line)
    return {"overshoot_pct": overshoot, "settle_ns": settle * 1e9}


# ---------------------------------------------------------------------------------------------------------------
# Pulses around EN edges (the enstop bench)

def pulse_widths(t, v, vdd, low=0.3, mid=0.5, high=0.7):
    """[(width, start, level)] of every whole pulse of v, high (level 1) or low (level 0), between crossings of
    mid*vdd, interpolated. An excursion that leaves its rail's band (past low*vdd from below, or high*vdd from
    above) and returns without crossing mid*vdd is a runt: a pulse of width 0. The partial levels before the
    first and after the last crossing are not pulses."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    lo, md, hi = low * vdd, mid * vdd, high * vdd
    pulses, last, level = [], None, int(v[0] > md)
    settled, strayed = False, False
    for k in range(1, len(v)):
        inside = v[k] < lo if level == 0 else v[k] > hi
        if level == 0 and v[k] > md or level == 1 and v[k] <= md:
            cross = t[k - 1] + (md - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])
            if last is not None:
                pulses.append((cross - last, last, level))
            last, level, settled, strayed = cross, 1 - level, False, False
        elif inside and strayed:
            pulses.append((0.0, t[k], 1 - level))
            strayed = False
        elif inside:
            settled = True
        elif settled:
            strayed = True
    return pulses


def enstop(waves, vdd, en_falls, stops):
    """Shortest high or low pulse of CLK_OUT and CKDIV over a run with EN edges, as a share of the running CLK_OUT
    period (the median period). An output that does not run after EN's last rise (no whole high pulse before the
    run ends) gives 0. Otherwise the run must hold `en_falls` falling edges of EN, and CLK_OUT must have stopped
    (stayed low for more than a period) at least `stops` times, or the bench did not do what it claims."""
    t, en = waves["en"]
    high = np.asarray(en) > vdd / 2
    rises = np.flatnonzero(~high[:-1] & high[1:])
    if len(rises) == 0 or not high[-1]:
        raise FreqError("EN never rose, or the run ends with EN low; the bench ends with EN high")
    last_rise = t[rises[-1] + 1]
    pulses = {name: pulse_widths(*waves[name], vdd) for name in ("clk_out", "ckdiv")}
    for name, found in pulses.items():
        if not any(level == 1 and start > last_rise for width, start, level in found):
            print(f"freq.py: {name.upper()} gave no whole pulse after EN rose at {last_rise * 1e9:.3f} ns",
                  file=sys.stderr)
            return {"min_pulse_pct": 0.0}
    seen = int(np.count_nonzero(high[:-1] & ~high[1:]))
    if seen != en_falls:
        raise FreqError(f"EN fell {seen} times in the run; the bench drives {en_falls} falls")
    out = rising_edges(*waves["clk_out"], vdd)
    period = float(np.median(np.diff(out)))
    stopped = sum(1 for width, start, level in pulses["clk_out"] if level == 0 and width > period)
    if stopped < stops:
        raise FreqError(f"CLK_OUT stopped {stopped} times; the bench's EN edges stop it at least {stops} times")
    shortest = min((*min(found), name.upper()) for name, found in pulses.items())
    width, start, level, name = shortest
    print(f"freq.py: shortest pulse: {name} {'high' if level else 'low'} for {width * 1e12:.1f} ps from "
          f"{start * 1e9:.3f} ns; CLK_OUT period {period * 1e12:.1f} ps; {stopped} stops", file=sys.stderr)
    return {"min_pulse_pct": width / period * 100}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("figure", choices=["startup", "ends", "sweep", "codestep", "enstop", "carries"])
    parser.add_argument("wave", help="the wrdata file (relative paths are taken in $SIGNOFF_DIR when it is set)")
    parser.add_argument("--names", required=True, help="the vectors of the wrdata line, comma-separated, from: tap, clk_out, "
                        "codemon, i_vdd, ckdiv, en")
    parser.add_argument("--current", help="a second wrdata file with the supply current i(vdd) at the simulator's own "
                        "time points (not linearised, so that its mean over whole periods is exact)")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--t0", type=float, default=0.0, help="startup: time of EN's edge (s)")
    parser.add_argument("--settle", type=float, default=5e-9, help="ends, sweep: time left out after each code change (s)")
    parser.add_argument("--skip", type=float, default=0.0, help="ends, sweep: no measurement before this time (s)")
    parser.add_argument("--settle-periods", type=int, default=0, help="ends, sweep: TAP edges left out after each "
                        "code change, after --settle")
    parser.add_argument("--csv", help="sweep: also write code,f_mhz rows to this file")
    parser.add_argument("--en-falls", type=int, default=8, help="enstop: falling edges of EN that the bench drives")
    parser.add_argument("--stops", type=int, default=1, help="enstop: least number of times CLK_OUT must stop")
    parser.add_argument("--pairs", help="carries: the carries to judge, as LOW-HIGH,LOW-HIGH,... (default: every carry "
                        "of bits 3-5)")
    args = parser.parse_args(argv)
    if math.isnan(args.vdd):
        parser.error("give --vdd (or run under signoff, which sets SIGNOFF_VDD)")
    path = args.wave if os.path.isabs(args.wave) else os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.wave)
    try:
        waves = read_wrdata(path, [name.strip().lower() for name in args.names.split(",")])
        if args.current:
            other = args.current if os.path.isabs(args.current) else os.path.join(os.path.dirname(path), args.current)
            waves |= read_wrdata(other, ["i_vdd"])
        if args.figure == "startup":
            figures = startup(waves, args.vdd, args.t0)
        elif args.figure == "codestep":
            figures = codestep(waves, args.vdd)
        elif args.figure == "ends":
            figures = ends(waves, args.vdd, args.settle, args.skip, args.settle_periods)
        elif args.figure == "enstop":
            figures = enstop(waves, args.vdd, args.en_falls, args.stops)
        elif args.figure == "carries":
            pairs = CARRIES
            if args.pairs:
                try:
                    pairs = [tuple(int(code) for code in pair.split("-")) for pair in args.pairs.split(",")]
                except ValueError:
                    parser.error(f"--pairs takes LOW-HIGH,LOW-HIGH,..., not '{args.pairs}'")
                if any(len(pair) != 2 for pair in pairs):
                    parser.error(f"--pairs takes LOW-HIGH,LOW-HIGH,..., not '{args.pairs}'")
            figures = carries(waves, args.vdd, args.settle, args.skip, args.settle_periods, pairs=pairs)
        else:
            figures = sweep(waves, args.vdd, args.settle, args.skip, args.settle_periods)
            if args.csv:
                csv = args.csv if os.path.isabs(args.csv) else os.path.join(os.path.dirname(path), args.csv)
                with open(csv, "w") as out:
                    out.write("# generated by: python3 scripts/freq.py sweep (the sweep bench's post step)\ncode,f_mhz\n")
                    out.writelines(f"{k},{figures[f'f{k:02d}_mhz']:.4f}\n" for k in range(64))
    except FreqError as error:
        print(f"freq.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
