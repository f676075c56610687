#!/usr/bin/env python3
# ==========================================================================================
# trnoise.py    Transient-noise cross-check of the phase-noise estimate
# ==========================================================================================
"""The whole macro at one code in a transient with seeded noise currents at its five ring nodes, each sized from
the .noise of scripts/pnoise.py at the same frozen point: its white part (thermal and shot, at f0) and its flicker
part (level at the offset, slope from a decade below). By superposition, which holds while the phase moves little
in a period, the white and the flicker currents run in two transients, one a core, and a third run without noise
gives the numerical floor. From TAP's rising edges, counted from the settled ring:

  white run    period jitter sigma_T (rms of the periods, less the floor's) and cycle-to-cycle jitter; the
               accumulated variance var(t[i+m] - t[i]) grows as m sigma_T^2 for white noise. With white
               frequency noise alone, L(df) = f0^3 sigma_T^2 / df^2.
  flicker run  the accumulated variance grows as m^2. The flicker currents are slow, so the edges' time error
               follows x(t) = -(1 / (2 pi f0)) sum_n g_n Q_n(t), with Q_n the charge that source n has delivered;
               a least-squares fit of the edge times on Q_n (with an offset and a period) gives each node's
               up-conversion g_n in rad/C, to set beside the ISF's mean g_dc, and
               L(df) = sum_n g_n^2 F_n(df) / (2 (2 pi df)^2). The phase spectrum L(f) = (2 pi f0)^2 S_x(f) / 2 of
               the edges' time error, by Welch's method and read at the offset with the sources' own slope, is a
               coarse check of it: three segments, and above 3 MHz the flicker near the harmonics takes over.

The transient estimate, the sum of both, is set beside the ISF estimate of the pnoise run that the run folder holds.
Both take the noise at the frozen mid-rail point at every phase, so the cross-check tests the ISF, its sampling and
its formula, not how noisy a switching stage is.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import pnoise  # noqa: E402
from freq import FreqError, read_wrdata, rising_edges  # noqa: E402

RING = "xdut.xcore.r0,xdut.xcore.r1,xdut.xcore.r2,xdut.xcore.r3,xdut.tap"
SETTLE = 10e-9
WHITE_STEP = 20e-12     # trrandom's hold time; its spectrum is 2 sigma^2 TS sinc^2(f TS), -3 % at 5 GHz
FLICKER_STEP = 1e-9     # PWL samples of the flicker currents; flicker at 500 MHz is 1/500 of its level at 1 MHz


def run_settings(folder):
    """(VDD, temperature, ISF figures) from a pnoise run folder of signoff sim; g_dc maps each node to its ISF's mean."""
    header = (folder / "header.spice").read_text()
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([\d.eE+-]+)", header, re.M)
    temp = re.search(r"^\.temp\s+([\d.eE+-]+)", header, re.M)
    log = (folder / "command.log").read_text()
    figures = {name: re.search(pattern, log, re.M) for name, pattern in (
        ("pn", r"^pn_1mhz_dbc = ([-\d.]+)"), ("f_mhz", r"^f_mhz = ([\d.]+)"),
        ("flicker_share", r"^flicker share at the offset: ([\d.]+) %"))}
    missing = [name for name, found in figures.items() if not found] + [name for name, found in
                                                                       (("vdd", vdd), ("temp", temp)) if not found]
    if missing:
        raise pnoise.SimError(f"the pnoise run in {folder} does not give {', '.join(missing)}")
    settings = {name: float(found.group(1)) for name, found in figures.items()}
    settings["g_dc"] = {node: float(value) for node, value in
                        re.findall(r"^node (\S+) \(ISF of \S+\): g_rms \S+ rad/C, g_dc (\S+) rad/C", log, re.M)}
    if len(settings["g_dc"]) != 5:
        raise pnoise.SimError(f"the pnoise run in {folder} gives the ISF of {len(settings['g_dc'])} ring nodes, not 5")
    return float(vdd.group(1)), float(temp.group(1)), settings


def flicker_wave(rng, level, alpha, offset, step, count):
    """count samples, step apart, of a current whose single-sided spectrum is level (offset / f)^alpha (A^2/Hz)."""
    f = np.fft.rfftfreq(count, step)
    spectrum = np.zeros(len(f))
    spectrum[1:] = level * (offset / f[1:]) ** alpha
    scale = np.sqrt(spectrum * count / (2 * step) / 2)
    coefficients = scale * (rng.standard_normal(len(f)) + 1j * rng.standard_normal(len(f)))
    coefficients[0] = 0
    if count % 2 == 0:
        coefficients[-1] = coefficients[-1].real * np.sqrt(2)
    return np.fft.irfft(coefficients, count)


def pwl(values, step):
    """An ngspice PWL list over continuation lines, the k-th value at k * step."""
    pairs = [f"{k * step * 1e12:.0f}p {value:.5e}" for k, value in enumerate(values)]
    return "PWL(" + "\n+ ".join(" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)) + ")"


def transient(folder, name, vdd, code, tend, extra="", seed=None):
    body = pnoise.sources(vdd, code, extra) + (
        f".save v(xdut.tap)\n.options method=trap\n.tran {pnoise.STEP} {tend:.6e}\n.control\n"
        + (f"setseed {seed}\n" if seed is not None else "") + f"run\nwrdata {name}.txt v(xdut.tap)\n.endc")
    pnoise.ngspice(folder, name, body)
    waves = read_wrdata(folder / f"{name}.txt", ["tap"])
    return rising_edges(*waves["tap"], vdd)


def counted(edges, periods, name):
    late = edges[edges > SETTLE]
    if len(late) < periods + 1:
        raise FreqError(f"the {name} run gives {len(late) - 1} periods after {SETTLE * 1e9:g} ns, not {periods}")
    return late[:periods + 1]


def detrended(y):
    """y less its least-squares straight line over its index: the time error of edges about their mean period."""
    index = np.arange(len(y))
    return y - np.polyval(np.polyfit(index, y, 1), index)


def jitter(edges, lags):
    """(periods, rms period jitter, rms cycle-to-cycle jitter, accumulated variance at lags 1..lags, time error x)."""
    periods = np.diff(edges)
    x = detrended(edges)
    accumulated = np.array([np.var(edges[m:] - edges[:-m]) for m in range(1, lags + 1)])
    return periods, periods.std(), np.sqrt(np.mean(np.diff(periods) ** 2)), accumulated, x


def phase_spectrum(x, f0, segment):
    """(f, L(f)) of the time error x, sampled once a period, by Welch's method: Hann windows, half overlap, each
    segment detrended; L = (2 pi f0)^2 S_x / 2 with S_x single-sided."""
    window = np.hanning(segment)
    starts = range(0, len(x) - segment + 1, segment // 2)
    if not starts:
        raise FreqError(f"{len(x)} edges are fewer than one segment of {segment}")
    power = np.zeros(segment // 2 + 1)
    for start in starts:
        part = detrended(x[start:start + segment])
        power += np.abs(np.fft.rfft(window * part)) ** 2
    s_x = 2 * power / len(starts) / (f0 * np.sum(window ** 2))
    f = np.fft.rfftfreq(segment, 1 / f0)
    return f[1:], ((2 * np.pi * f0) ** 2 * s_x / 2)[1:]


def upconversion(edges, waves, step):
    """(g_n of each wave in rad/C, rms residual in s): the edge times fitted by least squares with an offset, a
    period and the charges Q_n(t) that the waves (currents into the nodes, sampled step apart) have delivered."""
    grid = np.arange(len(waves[0])) * step
    index = np.arange(len(edges))
    columns = [np.ones(len(edges)), index]
    for wave in waves:
        charge = np.concatenate([[0.0], np.cumsum((wave[1:] + wave[:-1]) / 2) * step])
        columns.append(np.interp(edges, grid, charge))
    matrix = np.column_stack(columns)
    scale = np.sqrt(np.mean(matrix ** 2, axis=0))
    if not np.all(scale > 0):
        raise FreqError("a flicker source delivers no charge over the run")
    x = detrended(edges)
    fitted = np.linalg.lstsq(matrix / scale, x, rcond=None)[0] / scale
    residual = x - matrix @ fitted
    f0 = (len(edges) - 1) / (edges[-1] - edges[0])
    return -2 * np.pi * f0 * fitted[2:], np.sqrt(np.mean(residual ** 2))


def power_law(f, level, low, high, offset, slope=None):
    """(L at the offset, slope) of L(f) = L(offset) (offset / f)^slope over low..high; the slope fitted if not given."""
    band = (f >= low) & (f <= high)
    if band.sum() < 3:
        raise FreqError(f"only {band.sum()} spectrum bins lie between {low:g} and {high:g} Hz")
    if slope is None:
        slope = -np.polyfit(np.log(f[band] / offset), np.log(level[band]), 1)[0]
    return np.mean(level[band] * (f[band] / offset) ** slope), slope


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", required=True, type=Path, help="the pnoise run folder of signoff sim at one corner")
    parser.add_argument("--code", type=int, default=31)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--offset", type=float, default=1e6)
    parser.add_argument("--white-periods", type=int, default=800)
    parser.add_argument("--flicker-periods", type=int, default=1600)
    parser.add_argument("--floor-periods", type=int, default=200)
    parser.add_argument("--segment", type=int, default=768, help="periods a Welch segment of the flicker run; "
                        "half as many in the white run")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--plot", type=Path)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    os.environ["SIGNOFF_HEADER"] = str((args.run / "header.spice").resolve())
    os.environ["SIGNOFF_NETLIST"] = str((args.run / "cells.spice").resolve())
    try:
        vdd, temp, isf = run_settings(args.run)
        f0 = isf["f_mhz"] * 1e6
        nodes = pnoise.parse_nodes(RING)
        point = pnoise.frozen_point(args.out, vdd, args.code, list(nodes))
        frequencies = [f0, args.offset / 10, args.offset]
        noise = pnoise.hold_noise(args.out, "noise", pnoise.sources(vdd, args.code, enable="dc"),
                                  {node: point[node] for node in nodes}, frequencies, args.offset / 10, 3 * f0)
        sizes = {}
        for node, found in noise.items():
            white = sum(s[0] for source, s in found.items() if not pnoise.is_flicker(source))
            low, high = (sum(s[k] for source, s in found.items() if pnoise.is_flicker(source)) for k in (1, 2))
            if not (white > 0 and high > 0 and low > high):
                raise pnoise.SimError(f"{node}: white {white:.3g} and flicker {low:.3g}, {high:.3g} A^2/Hz cannot size "
                                      "the sources")
            sizes[node] = (white, high, np.log10(low / high))

        # ---- the three runs ---------------------------------------------------------------------------------
        period = 1 / f0
        tend = {name: SETTLE + (count + 3) * period for name, count in (
            ("white", args.white_periods), ("flicker", args.flicker_periods), ("floor", args.floor_periods))}
        white_sources = "".join(
            f"INW{k} 0 {node} TRRANDOM(2 {WHITE_STEP:g} 0 {np.sqrt(white / (2 * WHITE_STEP)):.5e} 0)\n"
            for k, (node, (white, _, _)) in enumerate(sizes.items()))
        count = int(np.ceil(tend["flicker"] / FLICKER_STEP)) + 2
        flicker_waves = [flicker_wave(np.random.default_rng([args.seed, k]), level, alpha, args.offset, FLICKER_STEP,
                                      count) for k, (_, level, alpha) in enumerate(sizes.values())]
        flicker_sources = "".join(f"INF{k} 0 {node} {pwl(wave, FLICKER_STEP)}\n"
                                  for k, (node, wave) in enumerate(zip(sizes, flicker_waves)))
        jobs = {"flicker": (flicker_sources, None), "white": (white_sources, args.seed), "floor": ("", None)}
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {name: pool.submit(transient, args.out, name, vdd, args.code, tend[name], extra, seed)
                       for name, (extra, seed) in jobs.items()}
            edges = {name: future.result() for name, future in futures.items()}
        white_edges = counted(edges["white"], args.white_periods, "white")
        flicker_edges = counted(edges["flicker"], args.flicker_periods, "flicker")
        floor_edges = counted(edges["floor"], args.floor_periods, "floor")

        # ---- jitter and phase noise -------------------------------------------------------------------------
        lags = 50
        _, floor_rms, floor_c2c, _, _ = jitter(floor_edges, 1)
        white_periods, white_rms, white_c2c, white_accumulated, white_x = jitter(white_edges, lags)
        _, flicker_rms, flicker_c2c, flicker_accumulated, flicker_x = jitter(flicker_edges, lags)
        if floor_rms ** 2 > 0.1 * white_rms ** 2:
            raise FreqError(f"the numerical floor's period jitter {floor_rms * 1e15:.1f} fs is not small against "
                            f"{white_rms * 1e15:.1f} fs")
        f_run = 1 / white_periods.mean()
        sigma_t2 = white_rms ** 2 - floor_rms ** 2
        lag = np.arange(1, lags + 1)
        early = lag <= 20
        slope = np.sum(lag[early] * white_accumulated[early]) / np.sum(lag[early] ** 2)
        white_level = f_run ** 3 * sigma_t2 / args.offset ** 2
        white_slope_level = f_run ** 3 * slope / args.offset ** 2
        quadratic = np.linalg.lstsq(np.column_stack([lag, lag ** 2]), flicker_accumulated, rcond=None)[0]
        f_w, l_w = phase_spectrum(white_x, f_run, args.segment // 2)
        f_f, l_f = phase_spectrum(flicker_x, f_run, args.segment)
        alpha = np.mean([size[2] for size in sizes.values()])
        white_fit, _ = power_law(f_w, l_w, 2e6, 20e6, args.offset, 2.0)
        welch_level, _ = power_law(f_f, l_f, 0.7e6, 2.5e6, args.offset, 2 + alpha)
        gains, residual = upconversion(flicker_edges, flicker_waves, FLICKER_STEP)
        flicker_level = sum(g ** 2 * size[1] for g, size in zip(gains, sizes.values())) / (2 * (2 * np.pi * args.offset) ** 2)
    except (pnoise.SimError, pnoise.FrozenPointError, FreqError, ValueError, OSError) as error:
        print(f"trnoise.py: {error}", file=sys.stderr)
        return 1

    def db(value):
        return 10 * np.log10(value)

    isf_total = 10 ** (isf["pn"] / 10)
    isf_flicker = isf_total * isf["flicker_share"] / 100
    total = white_level + flicker_level
    rows = [
        ("ring frequency, white run", f"{f_run / 1e6:.3f} MHz", f"{isf['f_mhz']:.3f} MHz (ISF reference run)"),
        ("period jitter rms, white run (floor removed)", f"{np.sqrt(sigma_t2) * 1e15:.1f} fs", ""),
        ("cycle-to-cycle jitter rms, white run", f"{white_c2c * 1e15:.1f} fs", ""),
        ("period jitter rms, flicker run", f"{flicker_rms * 1e15:.1f} fs", ""),
        ("period jitter rms, no noise (numerical floor)", f"{floor_rms * 1e15:.2f} fs", ""),
        ("accumulated variance, white: slope through zero over lags 1-20 periods", f"{slope * 1e30:.4g} fs^2/period",
         ""),
        ("accumulated variance, flicker: a m + b m^2 over lags 1-50 periods",
         f"a {quadratic[0] * 1e30:.3g} fs^2, b {quadratic[1] * 1e30:.3g} fs^2", ""),
        ("L(1 MHz), white: f0^3 sigma_T^2 / df^2", f"{db(white_level):.2f} dBc/Hz",
         f"{db(isf_total - isf_flicker):.2f} dBc/Hz (ISF, white part)"),
        ("L(1 MHz), white: from the accumulated variance's slope", f"{db(white_slope_level):.2f} dBc/Hz", ""),
        ("L(1 MHz), white: Welch spectrum, 1/f^2 fit 2-20 MHz", f"{db(white_fit):.2f} dBc/Hz", ""),
        *((f"up-conversion g of {node}'s flicker current", f"{g:.4g} rad/C", f"g_dc {isf['g_dc'][node]:.4g} rad/C")
          for node, g in zip(sizes, gains)),
        ("rms residual of that fit", f"{residual * 1e15:.1f} fs", ""),
        ("L(1 MHz), flicker: sum g^2 F(df) / (2 (2 pi df)^2)", f"{db(flicker_level):.2f} dBc/Hz",
         f"{db(isf_flicker):.2f} dBc/Hz (ISF, flicker part)"),
        (f"L(1 MHz), flicker: Welch spectrum, 1/f^{2 + alpha:.2f} over 0.7-2.5 MHz (coarse)",
         f"{db(welch_level):.2f} dBc/Hz", ""),
        ("L(1 MHz), white + flicker", f"{db(total):.2f} dBc/Hz", f"{isf['pn']:.2f} dBc/Hz (ISF estimate)"),
        ("transient less ISF", f"{db(total) - isf['pn']:+.2f} dB", ""),
    ]
    print(f"Transient-noise cross-check: code {args.code}, {vdd:g} V, {temp:g} C, ISF estimate from {args.run}; "
          f"white {args.white_periods}, flicker {args.flicker_periods} and floor {args.floor_periods} periods, "
          f"seed {args.seed}\n")
    print("| source | white at f0 | flicker at 1 MHz | flicker slope |\n|---|---|---|---|")
    for node, (white, level, slope_n) in sizes.items():
        print(f"| {node} | {np.sqrt(white):.3g} A/rtHz | {np.sqrt(level):.3g} A/rtHz | 1/f^{slope_n:.2f} |")
    print("\n| figure | transient | ISF estimate |\n|---|---|---|")
    for row in rows:
        print(f"| {row[0]} | {row[1]} | {row[2]} |")
    if args.plot:
        corner = (args.run / "header.spice").read_text().split("\n", 1)[0].lstrip("* ").strip()
        title = f"make trnoise: {corner}, {vdd:g} V, {temp:g} C, code {args.code}, extracted ring core"
        plot(args.plot, title, f_w, l_w, f_f, l_f, white_level, flicker_level, isf_total, isf_flicker, args.offset,
             alpha)
    return 0


def plot(path, title, f_w, l_w, f_f, l_f, white_level, flicker_level, isf_total, isf_flicker, offset, alpha):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(f_w, 10 * np.log10(l_w), ".", color="tab:blue", ms=3, label="white run (Welch)")
    axes.semilogx(f_f, 10 * np.log10(l_f), ".", color="tab:orange", ms=3, label="flicker run (Welch)")
    f = np.logspace(5.5, 8, 50)
    isf_white = (isf_total - isf_flicker) * (offset / f) ** 2
    isf_flick = isf_flicker * (offset / f) ** (2 + alpha)
    axes.semilogx(f, 10 * np.log10(isf_white), "--", color="tab:blue", label="ISF estimate, white part")
    axes.semilogx(f, 10 * np.log10(isf_flick), "--", color="tab:orange", label="ISF estimate, flicker part")
    axes.semilogx(f, 10 * np.log10(isf_white + isf_flick), "k-", label="ISF estimate")
    axes.plot([offset], [10 * np.log10(white_level + flicker_level)], "kD", label="transient, white + flicker at 1 MHz")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-150, -80)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
