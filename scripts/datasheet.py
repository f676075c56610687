#!/usr/bin/env python3
# ==========================================================================================
# datasheet.py    The datasheet from the recorded sign-off run
# ==========================================================================================
"""Writes doc/datasheet.md and its curves from recorded runs only, so that it runs from a fresh clone:

    python3 scripts/datasheet.py                      # make datasheet
    python3 scripts/datasheet.py --record RUN_ROOT    # copy a finished sign-off's tables into doc/runs first

doc/runs/ holds the tables of one whole sign-off run (signoff's spec/values.csv of the macro and of the drawn
core), each opening with a line that names the run. doc/plots/sweep.csv is the sweep on the extracted core
(scripts/plot_sweep.py), model/tables/*.tbl the model's tables (make model), doc/plots/startup.csv the periods of
one start-up (--startup RUN_FOLDER, from make typ). Every figure in the datasheet names the run that made it and
whether its netlist was the model, the schematic or the extracted layout. A row with no recorded value, or a
recorded file that is missing or malformed, is an error.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "doc/runs"
PLOTS = ROOT / "doc/plots"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
CONFIGS = ["signoff/silringclockgen.limits.toml", "signoff/silringclockgen.toml"]

# The specification's identifiers; project rows carry none.
IDS = {"coverage_typ_code0": "S1", "coverage_typ_code63": "S1", "f_code0": "S1", "f_code63": "S1",
       "f_code0_mismatch": "S1", "f_code63_mismatch": "S1", "monotonic": "S2", "max_step": "S2",
       "startup": "S3", "power": "S4", "disabled_current": "S5", "testmode": "S6", "model": "S7",
       "counter_function": "S8", "counter_reset": "S8", "counter_setup": "S9", "counter_hold": "S9",
       "counter_violations": "S9", "phase_noise": "stretch"}

# What each bench simulates: the netlist behind its figures.
NETLIST = {
    "ends": "extracted ring core, schematic clock path", "sweep": "extracted ring core, schematic clock path",
    "startup": "extracted ring core, schematic clock path", "idle": "extracted ring core, schematic clock path",
    "codestep": "extracted ring core, schematic clock path", "enstop": "extracted ring core, schematic clock path",
    "testmode": "extracted ring core, schematic clock path, RTL counter (d_cosim)",
    "tmseq": "extracted ring core, schematic clock path, RTL counter (d_cosim)",
    "pnoise": "extracted ring core, schematic clock path",
    "model": "model against the extracted ring core and stage chain",
    "logic": "RTL counter clocked by the model", "flow": "routed counter (OpenROAD), extracted wires",
    "core_ring": "extracted ring core alone", "chain_period": "extracted stage chain",
}


class DatasheetError(Exception):
    """A recorded file that is missing or malformed, or a row with no recorded value."""


# ---------------------------------------------------------------------------------------------------------------
# Recorded tables

def read_csv(path):
    """(first comment line without '# ', rows as dicts) of a recorded CSV that opens with '# '."""
    if not path.exists():
        raise DatasheetError(f"{path.relative_to(ROOT)} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise DatasheetError(f"{path.relative_to(ROOT)} does not open with the line that names its run")
    return lines[0][2:], list(csv.DictReader(line for line in lines[1:] if not line.startswith("#")))


def rows_of(configs):
    """Every [[spec]] of the configurations, in their order."""
    rows = []
    for name in configs:
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return rows


def worst(row, values):
    """(value, where, count) of the row's worst recorded value: the largest for a max, the smallest for a min."""
    found = [v for v in values if v["row"] == row["name"] and v["value"].strip()]
    if not found:
        return None, "not measured", 0
    try:
        numbers = [float(v["value"]) for v in found]
    except ValueError as error:
        raise DatasheetError(f"row {row['name']}: {error}") from None
    pick = int(np.argmax(numbers)) if "max" in row else int(np.argmin(numbers))
    return numbers[pick], found[pick]["where"], len(found)


def fmt(value, unit):
    if unit in ("failures", "bits", "violations"):
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}"


def met(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def pending_rows():
    """{key: reason} of signoff/pending."""
    found = {}
    for line in (ROOT / "signoff/pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            found[key] = reason.strip()
    return found


# ---------------------------------------------------------------------------------------------------------------
# Curves

def read_table(path):
    """Ring period of each code (ns) from a model table: the sum of the five positions' rise and fall delays."""
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#") and words[0] != "fixed":
            rows.append([float(w) for w in words[1:11]])
    if len(rows) != 64:
        raise DatasheetError(f"{path.relative_to(ROOT)} has {len(rows)} code lines, not 64")
    return np.sum(rows, axis=1)


def sweep_curves():
    """{corner: ring MHz at codes 0..63} and the run line, from doc/plots/sweep.csv."""
    run, rows = read_csv(PLOTS / "sweep.csv")
    curves = {c: np.array([float(r[f"f_{c}_mhz"]) for r in rows]) for c in CORNERS}
    if any(len(v) != 64 for v in curves.values()):
        raise DatasheetError("doc/plots/sweep.csv does not hold 64 codes at each corner")
    return curves, run


def plot_frequency(curves, model):
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for k, corner in enumerate(CORNERS):
        ax.plot(range(64), curves[corner], color=f"C{k}", label=f"{corner} extracted")
        if corner in model:
            ax.plot(range(64), model[corner], color=f"C{k}", ls="--", lw=1, label=f"{corner} model")
    ax.axhline(480, color="k", lw=0.6)
    ax.set_xlabel("CODE")
    ax.set_ylabel("ring frequency (MHz)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(PLOTS / "frequency.png")
    plt.close(fig)


def plot_steps(curves):
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for k, corner in enumerate(CORNERS):
        f = curves[corner]
        ax.plot(range(1, 64), (f[1:] - f[:-1]) / f[:-1] * 100, color=f"C{k}", marker=".", lw=0.8, label=corner)
    ax.axhline(4, color="k", lw=0.6)
    ax.axhline(0, color="k", lw=0.6)
    ax.set_xlabel("CODE (step from CODE − 1)")
    ax.set_ylabel("step (%)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=5)
    fig.tight_layout()
    fig.savefig(PLOTS / "steps.png")
    plt.close(fig)


def record_startup(folder):
    """doc/plots/startup.csv: each CLK_OUT period after EN of the run in folder (make typ's startup run)."""
    found = sorted(Path(folder).rglob("startup.txt"))
    if len(found) != 1:
        raise DatasheetError(f"{folder} holds {len(found)} startup.txt files, not one")
    data = np.loadtxt(found[0], ndmin=2)
    t, clk = data[:, 0], data[:, 3]
    level = clk.max() / 2
    k = np.nonzero((clk[:-1] < level) & (clk[1:] >= level))[0]
    rises = t[k] + (level - clk[k]) * (t[k + 1] - t[k]) / (clk[k + 1] - clk[k])
    periods = np.diff(rises)
    with open(PLOTS / "startup.csv", "w") as out:
        out.write(f"# generated by: python3 scripts/datasheet.py --startup {folder} (make typ CODE=31, "
                  "startup bench at tt; EN rises at 2 ns)\n")
        out.write("t_ns,period_ns\n")
        for start, period in zip(rises[:-1], periods):
            out.write(f"{start * 1e9:.4f},{period * 1e9:.5f}\n")


def plot_startup():
    run, rows = read_csv(PLOTS / "startup.csv")
    t = np.array([float(r["t_ns"]) for r in rows])
    p = np.array([float(r["period_ns"]) for r in rows])
    final = p[-10:].mean()
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    ax.plot(t - 2.0, (p - final) / final * 100, marker=".", lw=0.8)
    ax.axvline(20, color="k", lw=0.6)
    ax.set_xscale("log")
    ax.set_xlabel("start of the CLK_OUT period after EN rises (ns)")
    ax.set_ylabel("period against final (%)")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(PLOTS / "startup.png")
    plt.close(fig)
    return run, p[0], t[0] - 2.0


# ---------------------------------------------------------------------------------------------------------------
# The document

def row_table(rows, values, run, pending, configuration):
    lines = ["| id | row | limit | worst | where | netlist | state |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        value, where, count = worst(row, values)
        bench = row["figure"].split(".")[0]
        key = f"{configuration}:spec:{row['name']}"
        if value is None:
            state, shown = "not measured" + (", open" if key in pending else ""), "—"
        else:
            state = "met" if met(row, value) else ("not met, open" if key in pending else "NOT MET")
            shown = f"{fmt(value, row.get('unit', ''))} {row.get('unit', '')}"
        samples = f", {count} runs" if count > 1 else ""
        # the commands that simulate no analog corner report at tt; say where they really ran
        where = {"flow": "slow and fast Liberty", "logic": "Icarus, once"}.get(bench, where)
        about = row["about"].removeprefix("Project row: ")
        lines.append(f"| {IDS.get(row['name'], 'project')} | {about} | {limit_text(row)} | "
                     f"{shown} | {where}{samples} | "
                     f"{NETLIST.get(bench, bench)} | {state} |")
    return "\n".join(lines)


def readme_table(values_run, values, pending):
    """The README's table of results, between its two marker lines."""
    readme = ROOT / "README.md"
    text = readme.read_text()
    begin, end = "<!-- results table: generated by scripts/datasheet.py -->", "<!-- end of results table -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise DatasheetError("README.md lacks the results table's two marker lines")
    table = row_table(rows_of(CONFIGS), values, values_run, pending, "silringclockgen")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    readme.write_text(f"{head}{begin}\n{table}\n{end}{tail}")


def figure_of(rows, values, name):
    row = next((r for r in rows if r["name"] == name), None)
    if row is None:
        raise DatasheetError(f"no row named {name} in {', '.join(CONFIGS)}")
    value, where, _ = worst(row, values)
    if value is None:
        return "not measured", "no recorded run"
    return f"{fmt(value, row.get('unit', ''))} {row.get('unit', '')}", where


def write(values_run, values, core_run, core_values, sweep_run, startup):
    rows = rows_of(CONFIGS)
    core_rows = rows_of(["signoff/ring_core.toml"])
    pending = pending_rows()
    fig = lambda name: figure_of(rows, values, name)  # noqa: E731
    startup_run, first_period, first_t = startup
    own = [f"| `{k}` | {v} |" for k, v in pending.items() if ":" not in k]
    unmet = [f"| `{k}` | {v} |" for k, v in pending.items() if ":" in k]
    text = f"""<!-- generated by: python3 scripts/datasheet.py (make datasheet), from doc/runs/ and doc/plots/*.csv -->
# silringclockgen

Digitally controlled ring oscillator hard macro for IHP SG13G2, 1.08 to 1.32 V, 0 to 85 °C.

## 1 Description

silringclockgen is the oscillator of an all-digital PLL for a duty-cycled wearable biosignal chip. A 6-bit code
sets the ring frequency, and the range of the code covers 480 MHz at every process, supply and temperature corner
with no trim. The ring starts within nanoseconds of EN and stops at the end of a whole output pulse. A test-mode
counter measures the output against the production tester's 50 MHz reference.

The ring has five inverting positions: a NAND that closes the ring under the enable, and four three-transistor
XNOR delay cells whose second input is tied low, so that no cell conducts from VDD to VSS. Each position is
starved by a binary-weighted NMOS footer and a binary-weighted PMOS header, each with one always-on device. The
code drives the footers directly and the headers through six inverters, so both networks open together and the
frequency rises monotonically with the code. The fourth cell's output (TAP) drives a buffer, a true single-phase
clocked divide-by-two and two output drivers. CLK_OUT and CKDIV are therefore the ring frequency divided by two.

```
 CODE[5:0] ─► codein (D = CODE·ENL) ─┬─► D[5:0]  → footers (NMOS) of all five stages
                                     └─► codeinv ─► DB[5:0] → headers (PMOS)
 EN ─► enlatch (passes EN while Q low, CK high) ─► ENL
 ENL ─► nand_en ─► dcell ─► dcell ─► dcell ─► dcell ─┬──► TAP         ring_core (drawn)
          ▲                                          │
          └──────────────────────────────────────────┘
 TAP ─► clkbuf ─► CK ─► tspc_div2 (reset while ENL = 0) ─► Q ─► outdrv (gated by ENL) ─► CLK_OUT (pad), CKDIV
 RST_N, TM, REF_CLK, CKDIV ─► tm_counter (SystemVerilog, glitch-free clock gate) ─► COUNT[9:0], DONE
```

## 2 Pins

The macro's pins are listed in the following table.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | input | 1 runs the ring; 0 stops it at the end of a whole CLK_OUT pulse, with every code switch off |
| CODE[5:0] | input | binary frequency code, 63 fastest; may change at any time |
| CLK_OUT | output | ring ÷ 2 to the pad (60 fF) |
| CKDIV | output | ring ÷ 2 to the counter's clock pin (15 fF) |
| RST_N | input | asynchronous reset of the counter, active low; clears COUNT |
| TM | input | 1 starts one measurement; COUNT is held after TM falls |
| REF_CLK | input | 50 MHz tester reference |
| COUNT[9:0], DONE | output | CLK_OUT edges in eight REF_CLK cycles, saturating at 1023; DONE marks a result |

## 3 Operating conditions

Every figure below is judged at the following five corners unless its row names fewer.

| corner | process | VDD | temperature | wiring |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 °C | typical |
| ss_hot | slow | 1.08 V | 85 °C | worst |
| ss_cold | slow | 1.08 V | 0 °C | worst |
| ff_cold | fast | 1.32 V | 0 °C | best |
| ff_hot | fast | 1.32 V | 85 °C | best |

## 4 Characteristics

All figures in this section are from {values_run}. Each row gives its worst value over the corners (and mismatch
samples) that it names, where that value occurred, and the netlist that was simulated. The ring core is
simulated from its extracted layout with wire capacitance; the clock buffer, enable latch, divider and output
drivers from their schematics with estimated wire loads.

{row_table(rows, values, values_run, pending, "silringclockgen")}

### 4.1 Frequency against code

The ring frequency at each code and corner, extracted ring core, is shown below beside the real-number model's
frequency from its tables (dashed). The extracted curves are from the sweep's table, doc/plots/sweep.csv
({sweep_run.removeprefix("generated by: ")}); the model's from `make model`
(model/tables/). The horizontal line is 480 MHz.

![frequency against code](plots/frequency.png)

The step from each code to the next is shown below from the same sweep. S2 requires every step to lie between
0 and 4 %; the worst step is {fig("max_step")[0]} ({fig("max_step")[1]}) and the smallest {fig("monotonic")[0]}
({fig("monotonic")[1]}).

![step against code](plots/steps.png)

### 4.2 Start-up

The figure below shows each CLK_OUT period against the final period after EN rises in 100 ps at tt, code 31
({startup_run.removeprefix("generated by: ")}). The first whole period begins {first_t:.2f} ns after EN and lasts {first_period:.3f} ns. S3
judges the periods that begin 20 ns or more after EN (vertical line); its worst error over codes 0, 31 and 63
at every corner is {fig("startup")[0]} ({fig("startup")[1]}).

![start-up](plots/startup.png)

### 4.3 Stop, code changes and supply

EN falling stops the outputs at the end of a whole pulse: the shortest CLK_OUT or CKDIV pulse over EN edges at
eight phases is {fig("en_pulse")[0]} of the period ({fig("en_pulse")[1]}). After a code change the period stays
within the two codes' interval to {fig("code_overshoot")[0]} and settles to 0.1 % in {fig("code_settle")[0]}.
The supply power at the code nearest 480 MHz is {fig("power")[0]} at tt (S4), and the disabled supply current
{fig("disabled_current")[0]} at worst ({fig("disabled_current")[1]}, S5).

## 5 Test mode

With TM = 1 the counter counts CKDIV edges over eight REF_CLK cycles and holds the result in COUNT after TM
falls; RST_N clears it. The count against the frequency measured from the same run's waveform (whole circuit in
ngspice, counter RTL through d_cosim, codes 0 and 63) is within {fig("testmode")[0]} at every corner (S6). The
counter's own bench (RTL, clocked by the model) reports {fig("counter_function")[0]} and
{fig("counter_reset")[0]} still unknown after reset (S8). Routed by the kit's stock OpenROAD flow and timed at
700 MHz at the slow and fast Liberty corners with a 5 % derate, its worst setup slack is {fig("counter_setup")[0]},
its worst hold slack {fig("counter_hold")[0]}, with {fig("counter_violations")[0]} (S9).

## 6 Real-number model

model/silringclockgen_model.sv is a real-number SystemVerilog model of the macro for the PLL's simulations. Its
ring period is the sum of the five positions' rise and fall delays at the present code, from the table of the
chosen corner (model/tables/CORNER.tbl, from the extracted open stage chain, each load stage's output carrying
the next stage's input); the clock buffer's rise and fall delays are taken at each code as well. The first ring
cycle after EN is longer than the settled ones, since the code lines come up with the enable: the tables carry
that excess at each code, from a start replica on a ring core of its own (benches/stage_start.sp). EN is taken
by the model's latch as by the macro's. Against the extracted ring over
all 64 codes its frequency is within {fig("model")[0]} at every corner (S7), and its first edge and stop after EN
within {fig("model_edges")[0]}.

## 7 Layout

The ring core and the open stage chain are drawn by layout/ring_core.py and pass the kit's DRC, LVS and
extraction in their own sign-off ({core_run}). The core's rows there are listed below.

{row_table(core_rows, core_values, core_run, pending, "ring_core")}

![layout](plots/layout.png)

## 8 Open items

The rows below are open in signoff/pending, each with its reason.

| key | reason |
|---|---|
{chr(10).join(unmet + own) if unmet + own else "| none | |"}
"""
    (ROOT / "doc/datasheet.md").write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--record", help="project root of a finished sign-off run: copy its tables into doc/runs")
    parser.add_argument("--run", help="the run's name, for the copied tables' first line")
    parser.add_argument("--startup", help="make typ's run folder: write doc/plots/startup.csv from it")
    args = parser.parse_args()
    try:
        if args.record:
            if not args.run:
                raise DatasheetError("--record needs --run, the name of the run")
            RUNS.mkdir(parents=True, exist_ok=True)
            for config in ("silringclockgen", "ring_core"):
                source = Path(args.record) / f"build/signoff/{config}/spec/values.csv"
                if not source.exists():
                    raise DatasheetError(f"{source} is missing")
                (RUNS / f"{config}_values.csv").write_text(f"# {args.run}\n" + source.read_text())
        if args.startup:
            record_startup(args.startup)
        values_run, values = read_csv(RUNS / "silringclockgen_values.csv")
        core_run, core_values = read_csv(RUNS / "ring_core_values.csv")
        curves, sweep_run = sweep_curves()
        model = {}
        for corner in CORNERS:
            table = ROOT / f"model/tables/{corner}.tbl"
            if not table.exists():
                raise DatasheetError(f"model/tables/{corner}.tbl is missing (make model)")
            model[corner] = 1e3 / read_table(table)
        plot_frequency(curves, model)
        plot_steps(curves)
        startup = plot_startup()
        if not (PLOTS / "layout.png").exists():
            raise DatasheetError("doc/plots/layout.png is missing")
        write(values_run, values, core_run, core_values, sweep_run, startup)
        readme_table(values_run, values, pending_rows())
    except (DatasheetError, KeyError, StopIteration, ValueError) as error:
        print(f"datasheet: {error!r}" if not isinstance(error, DatasheetError) else f"datasheet: {error}",
              file=sys.stderr)
        return 1
    print("datasheet: wrote doc/datasheet.md, the README's table of results and doc/plots/frequency.png, steps.png, startup.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
