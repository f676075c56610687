#!/usr/bin/env python3
# ==========================================================================================
# collect.py    Tables of the crossing runs and the mismatch carries
# ==========================================================================================
"""Figures of hand runs of benches (signoff sim --out RUNS/BENCH@CORNER), as a Markdown table.

    python3 scripts/collect.py crossings|carries|pushing RUNS OUT.md

A run's figures are the "name = number" lines of its post.log and run.log. A run that gave none of the figures
its table needs is listed under the table as failed, with its exit status (BENCH@CORNER.rc) and first error line;
the exit status is then 1, and 2 when RUNS cannot be read. The worst of the carries bench's figures is the
smallest, as each is a step that must stay positive. The pushing table reads each run's waves (the pushing
bench's ends.txt) through scripts/freq.py: the ring frequency at codes 0, 31 and 63 and CLK_OUT's duty cycle at
code 63, then for each process pushing = (f(1.32 V) - f(1.08 V)) / f(1.2 V) / 0.24 V at 27 C and drift =
(f(85 C) - f(0 C)) / f(27 C) / 85 C at 1.2 V, in % a volt and % a degree.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from freq import FreqError, code_frequencies, pulse_widths, read_wrdata  # noqa: E402

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
ERROR = re.compile(r"error|failed|cannot|too few|freq\.py:", re.IGNORECASE)

# (column, bench, [figures], format): the crossing table's columns after the corner's own
COLUMNS = [
    ("f0 / f63 (MHz)", "ends", ["f_code0_mhz", "f_code63_mhz"], "{:.1f}"),
    ("smallest / largest step (%)", "sweep", ["min_step_pct", "max_step_pct"], "{:.3f}"),
    ("smallest carry (%)", "sweep", ["min_carry_pct"], "{:.3f}"),
    ("K (LSB), F (%) of the fit", "sweep", ["fit_k", "fit_f_pct"], "{:.1f}"),
    ("start-up error at code 63 (%)", "startup", ["max_err_pct"], "{:.4f}"),
    ("disabled current (nA)", "idle", ["i_off_na"], "{:.1f}"),
    ("code change: overshoot (%), settling (ns)", "codestep", ["overshoot_pct", "settle_ns"], "{:.2f}"),
    ("shortest EN pulse (%)", "enstop", ["min_pulse_pct"], "{:.1f}"),
]


class CollectError(Exception):
    """Runs that cannot be read at all."""


def figures_of(folder):
    """{name: value} from every post.log and run.log under folder (one run folder of a sample or corner)."""
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip() if name == "post.log" else line)
                if match:
                    found[match.group(1).lower()] = float(match.group(2))
    return found


def first_error(run):
    """The first line that reads as an error in a run's logs (the script's, the deck's, then signoff sim's)."""
    paths = sorted(run.folder.glob("spec/*/*/post.log")) + sorted(run.folder.glob("spec/*/*/run.log")) + [run.log]
    for path in paths:
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                if ERROR.search(line) and "Doing analysis" not in line:
                    return line.strip()[:200]
    return "no error line in its logs; no figure either"


class Run:
    """One hand run: BENCH@CORNER, its out folder, log and exit status; `samples` its run folders' figures."""

    def __init__(self, runs, stem):
        self.bench, _, self.corner = stem.partition("@")
        if not self.bench or not self.corner:
            raise CollectError(f"{stem}: a run is named BENCH@CORNER")
        self.folder, self.log = runs / stem, runs / f"{stem}.log"
        rc = runs / f"{stem}.rc"
        text = rc.read_text().strip() if rc.exists() else ""
        self.rc = int(text) if re.fullmatch(r"-?\d+", text) else None
        self.samples = {path.name: figures_of(path) for path in sorted((self.folder / "spec" / self.bench).glob("*"))
                        if path.is_dir()}


def read_runs(runs):
    runs = Path(runs)
    stems = sorted({path.name[: -len(".log")] for path in runs.glob("*@*.log")}
                   | {path.name for path in runs.glob("*@*") if path.is_dir()})
    if not stems:
        raise CollectError(f"{runs} holds no run (BENCH@CORNER.log or folder)")
    return {stem: Run(runs, stem) for stem in stems}


def failure_lines(failed):
    if not failed:
        return ["", "Every run gave its figures."]
    lines = ["", "Runs that failed (no figure of the table):", ""]
    for run in failed:
        status = "no exit status recorded" if run.rc is None else f"exit status {run.rc}"
        why = getattr(run, "why", None) or first_error(run)
        lines.append(f"- {run.bench} at {run.corner}: {status}; {why}")
    return lines


def crossings(runs, config):
    """(markdown, failed runs) of the crossing table."""
    corners = tomllib.loads(Path(config).read_text()).get("corner", [])
    if not corners:
        raise CollectError(f"{config} names no corner")
    found = read_runs(runs)
    failed, rows = [], []
    header = ["corner", "process, VDD, temp"] + [column for column, *_ in COLUMNS]
    rows.append("| " + " | ".join(header) + " |")
    rows.append("|" + "---|" * len(header))
    for corner in corners:
        name = corner["name"]
        cells = [name, f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C"]
        for column, bench, names, form in COLUMNS:
            run = found.get(f"{bench}@{name}")
            if run is None:
                cells.append("not run")
                continue
            figures = {}
            for sample in run.samples.values():
                figures |= sample
            if all(figure in figures for figure in names):
                cells.append(" / ".join(form.format(figures[figure]) for figure in names))
            else:
                cells.append("**failed**")
                if run not in failed:
                    failed.append(run)
        rows.append("| " + " | ".join(cells) + " |")
    known = {f"{bench}@{corner['name']}" for _, bench, *_ in COLUMNS for corner in corners}
    stray = sorted(set(found) - known)
    if stray:
        raise CollectError(f"runs of no column or corner of the table: {', '.join(stray)}")
    return rows + failure_lines(failed), failed


def carries(runs):
    """(markdown, failed runs) of each corner's smallest value of every figure over its samples."""
    found = read_runs(runs)
    failed, worst, rows = [], {}, []
    for run in found.values():
        samples = {sample: figures for sample, figures in run.samples.items() if figures}
        if not samples:
            failed.append(run)
            continue
        names = sorted({name for figures in samples.values() for name in figures})
        for name in names:
            have = [(figures[name], sample) for sample, figures in samples.items() if name in figures]
            value, sample = min(have)
            worst.setdefault(name, []).append((value, run.corner, sample, len(have)))
    rows += ["| figure | corner | smallest | sample | samples |", "|---|---|---|---|---|"]
    for name in sorted(worst):
        for value, corner, sample, count in sorted(worst[name], key=lambda entry: entry[1]):
            rows.append(f"| {name} | {corner} | {value:.4g} | {sample} | {count} |")
    if worst:
        rows += ["", "Worst of all corners:", ""]
        for name in sorted(worst):
            value, corner, sample, _ = min(worst[name])
            rows.append(f"- {name} = {value:.4g} at {corner}, {sample}")
    return rows + failure_lines(failed), failed


PUSH_CODES = (0, 31, 63)


def wave_figures(path, vdd):
    """{code: f (Hz)} at codes 0, 31 and 63 and CLK_OUT's duty cycle (%) at code 63, from one pushing run's waves.

    The duty cycle is the mean high time over the mean period of CLK_OUT's whole pulses inside the code-63 window
    (after its first TAP period); at least one high and one low pulse must lie there."""
    waves = read_wrdata(path, ["tap", "clk_out", "codemon"])
    found = code_frequencies(waves, vdd)
    missing = [code for code in PUSH_CODES if code not in found]
    if missing:
        raise FreqError(f"no settled stretch at code {missing[0]} in {path}")
    t_first, t_last = found[63][2]
    pulses = [(width, level) for width, start, level in pulse_widths(*waves["clk_out"], vdd)
              if start >= t_first and start + width <= t_last]
    high = [width for width, level in pulses if level == 1]
    low = [width for width, level in pulses if level == 0]
    if not high or not low or min(high + low) <= 0:
        raise FreqError(f"no whole high and low pulse of CLK_OUT (or a runt) at code 63 in {path}")
    mean_high, mean_low = sum(high) / len(high), sum(low) / len(low)
    return {code: found[code][0] for code in PUSH_CODES}, 100 * mean_high / (mean_high + mean_low)


def pushing(runs, config):
    """(markdown, failed runs) of pushing and drift at each process, from runs pushing@CORNER of config's corners.

    Each process needs its five points: 1.08, 1.2 and 1.32 V at 27 C, and 0 and 85 C at 1.2 V."""
    corners = {corner["name"]: corner for corner in tomllib.loads(Path(config).read_text()).get("corner", [])}
    if not corners:
        raise CollectError(f"{config} names no corner")
    found = read_runs(runs)
    stray = sorted(stem for stem in found if found[stem].bench != "pushing" or found[stem].corner not in corners)
    if stray:
        raise CollectError(f"runs of no corner of {config}: {', '.join(stray)}")
    failed, points, incomplete = [], {}, []
    for stem, run in sorted(found.items()):
        corner = corners[run.corner]
        wave = run.folder / "spec" / "pushing" / run.corner / "ends.txt"
        try:
            if not wave.exists():
                raise FreqError(f"{wave} is missing")
            points[(corner["process"], float(corner["vdd"]), float(corner["temp"]))] = wave_figures(wave, corner["vdd"])
        except FreqError as error:
            run.why = str(error)
            failed.append(run)
    rows = ["| process | code | f at 1.2 V, 27 C (MHz) | pushing, 1.08-1.32 V (%/V) | drift, 0-85 C (%/C) |",
            "|---|---|---|---|---|"]
    duty_rows = ["| process | CLK_OUT duty cycle at code 63 (%), at 1.08 / 1.2 / 1.32 V (27 C) and 0 / 85 C (1.2 V) |",
                 "|---|---|"]
    for process in dict.fromkeys(corner["process"] for corner in corners.values()):
        need = [(process, 1.08, 27.0), (process, 1.2, 27.0), (process, 1.32, 27.0), (process, 1.2, 0.0),
                (process, 1.2, 85.0)]
        absent = [point for point in need if point not in points]
        if absent:
            rows.append(f"| {process} | all | **failed: no figures at {absent[0][1]:g} V, {absent[0][2]:g} C** | | |")
            incomplete.append(process)
            continue
        low, mid, high, cold, hot = (points[point] for point in need)
        for code in PUSH_CODES:
            f = mid[0][code]
            push = (high[0][code] - low[0][code]) / f / 0.24 * 100
            drift = (hot[0][code] - cold[0][code]) / f / 85 * 100
            rows.append(f"| {process} | {code} | {f / 1e6:.1f} | {push:+.1f} | {drift:+.4f} |")
        duty_rows.append(f"| {process} | " + " / ".join(f"{point[1]:.1f}" for point in (low, mid, high, cold, hot))
                         + " |")
    notes = [f"", f"Processes without all five points: {', '.join(incomplete)}."] if incomplete else []
    return rows + [""] + duty_rows + failure_lines(failed) + notes, failed or incomplete


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table", choices=["crossings", "carries", "pushing"])
    parser.add_argument("runs", help="the folder of the runs, BENCH@CORNER each")
    parser.add_argument("out", help="the Markdown file to write")
    parser.add_argument("--config", help="crossings, pushing: the corners' configuration (default "
                        "signoff/crossings.toml and benches/pushing.toml)")
    parser.add_argument("--command", default="", help="the command that made the runs, for the table's first line")
    args = parser.parse_args(argv)
    try:
        if args.table == "crossings":
            rows, failed = crossings(args.runs, args.config or "signoff/crossings.toml")
        elif args.table == "pushing":
            rows, failed = pushing(args.runs, args.config or "benches/pushing.toml")
        else:
            rows, failed = carries(args.runs)
    except (CollectError, OSError, tomllib.TOMLDecodeError, KeyError, ValueError) as error:
        print(f"collect.py: {error}", file=sys.stderr)
        return 2
    made = f" ({args.command})" if args.command else ""
    text = "\n".join([f"<!-- generated by: python3 scripts/collect.py {args.table} {args.runs}{made} -->", ""] + rows)
    Path(args.out).write_text(text + "\n")
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
