#!/usr/bin/env python3
# ==========================================================================================
# collect.py    Tables of the crossing runs and the mismatch carries
# ==========================================================================================
"""Figures of hand runs of benches (signoff sim --out RUNS/BENCH@CORNER), as a Markdown table.

    python3 scripts/collect.py crossings|carries RUNS OUT.md

A run's figures are the "name = number" lines of its post.log and run.log. A run that gave none of the figures
its table needs is listed under the table as failed, with its exit status (BENCH@CORNER.rc) and first error line;
the exit status is then 1, and 2 when RUNS cannot be read. The worst of the carries bench's figures is the
smallest, as each is a step that must stay positive.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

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
        lines.append(f"- {run.bench} at {run.corner}: {status}; {first_error(run)}")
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table", choices=["crossings", "carries"])
    parser.add_argument("runs", help="the folder of the runs, BENCH@CORNER each")
    parser.add_argument("out", help="the Markdown file to write")
    parser.add_argument("--config", default="signoff/crossings.toml", help="crossings: the corners' configuration")
    parser.add_argument("--command", default="", help="the command that made the runs, for the table's first line")
    args = parser.parse_args(argv)
    try:
        if args.table == "crossings":
            rows, failed = crossings(args.runs, args.config)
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
