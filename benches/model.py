#!/usr/bin/env python3
# ==========================================================================================
# model.py    The real-number model against the transistors
# ==========================================================================================
"""The model bench, at one corner, run by signoff with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR.

  1. The stage chain (benches/stage.sp), the macro's sweep over all 64 codes clocked by its own tap
     (benches/model_macro.sp with EN high from the start), the enable replica (benches/stage_enable.sp) and the
     start replica (benches/stage_start.sp) in ngspice, two at a time (the chain, the longest, beside the others in
     turn), and this corner's table from the chain and the replicas (model/stage_tables.py), written in
     $SIGNOFF_DIR: the committed tables are never read.
  2. The model in Icarus (benches/model_tb.sv): each code held for eight ring periods, for its frequency; and EN
     started and stopped at codes 0, 63 and 31. Each stop's EN fall is placed from this run in the middle of one of
     the enable latch's windows, clear of the edges where it decides (plan_edges).
  3. The macro (benches/model_macro.sp again) with the same EN edges. The sweep does not depend on the model, so it
     runs beside the chain, which halves the bench's time when cores are free.
  4. The model again on the EN edges as the macro's EN pin saw them.

err_pct is the worst over the 64 codes of |f_model - f_transistors| / f_transistors in %, both ring frequencies
(the model's from CLK_OUT times two, the macro's from TAP). edge_err_ns is the worst |model - transistors| of the
first CLK_OUT rise after each EN rise and of the last CLK_OUT fall of each EN cycle, the end of its stop. Any failed
step exits 1.
"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import stage_tables  # noqa: E402
from freq import FreqError, read_wrdata  # noqa: E402

CODES = 64
# EN cycles: (code, where EN falls in or after the first CLK_OUT pulse)
# The latch passes EN only while Q is low and CK is high, and takes about 0.4 ns at tt to do it: at code 63 that
# window is no longer than the latch's own delay, so the stop that comes at once is tried at code 0 only.
CYCLES = ((0, "low_early"), (63, "high"), (31, "low_late"))
# EN's first rise: the macro's operating point is taken with EN low
FIRST_START_NS = 1.0
# the macro's sweep ends when its count reaches 64, well before this (about 1.2 us at the slow corners)
MACRO_STOP_NS = 2000.0
# the macro deck's wrdata columns, in both of its runs
MACRO_WAVES = ["tap", "clk_out", "en", "codemon"]


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------------------------------------------
# Simulations

def deck_text(deck, title, extra=""):
    """The deck with signoff's header and netlist first; its includes resolved against its own folder."""
    lines = []
    for line in Path(deck).read_text().splitlines()[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and (Path(deck).parent / match.group(1)).exists():
            line = f".include {(Path(deck).parent / match.group(1)).resolve()}"
        lines.append(line)
    # the corner's supply last: a later .param wins over the deck's default for a hand run
    return "\n".join([f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", extra, *lines,
                      f".param vdd={os.environ['SIGNOFF_VDD']}", ".end", ""])


def ngspice(jobs, at_once=2):
    """Run decks [(folder, name, text)], at most at_once side by side, one process each; any error, time-step
    failure or non-zero exit is a BenchError."""
    waiting, running, done = list(jobs), [], []
    while waiting or running:
        while waiting and len(running) < at_once:
            folder, name, text = waiting.pop(0)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{name}.sp").write_text(text)
            with open(folder / f"{name}.log", "w") as log:
                running.append((name, folder, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                                               stdout=log, stderr=subprocess.STDOUT)))
        for job in running:
            if job[2].poll() is not None:
                running.remove(job)
                done.append(job)
                break
        else:
            time.sleep(0.2)
    failed = []
    for name, folder, process in done:
        log = (folder / f"{name}.log").read_text()
        bad = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)
               or "too small" in line or "aborted" in line]
        if process.returncode or bad:
            failed.append(f"ngspice failed in {name}: {(bad or ['exit code %d' % process.returncode])[0]}")
    if failed:
        raise BenchError("; ".join(failed))


def icarus(folder, table, name, stimulus):
    """Run the model on a stimulus [(t_ns, en, code)]; returns CLK_OUT's edges as (times ns, levels)."""
    image = (folder / "model.vvp").resolve()
    if not image.exists():
        done = subprocess.run(["iverilog", "-g2012", "-o", str(image), f"-DTABLE_PATH=\"{table}\"",
                               str(ROOT / "benches/model_tb.sv"), str(ROOT / "model/silringclockgen_model.sv")],
                              capture_output=True, text=True)
        if done.returncode:
            raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    (folder / f"{name}.stim").write_text("".join(f"{t:.6f} {en} {code}\n" for t, en, code in stimulus))
    done = subprocess.run(["vvp", "-n", str(image), f"+STIM={name}.stim", f"+OUT={name}.edges"],
                          cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode or "fatal" in (done.stdout + done.stderr).lower():
        raise BenchError(f"the model failed in {name}: {(done.stdout + done.stderr).strip()[-300:]}")
    data = np.loadtxt(folder / f"{name}.edges", ndmin=2)
    if data.size == 0:
        raise BenchError(f"the model gave no CLK_OUT edge in {name}")
    return data[:, 0], data[:, 1].astype(int)


# ---------------------------------------------------------------------------------------------------------------
# Edges

def crossings(t, v, vdd):
    times, dirs = stage_tables.crossings(t, v, vdd / 2)
    return times * 1e9, (dirs > 0).astype(int)


def first_after(edges, level, t_from, t_to=np.inf):
    times, levels = edges
    found = times[(levels == level) & (times > t_from) & (times < t_to)]
    return found[0] if len(found) else None


def last_before(edges, level, t_from, t_to):
    times, levels = edges
    found = times[(levels == level) & (times > t_from) & (times < t_to)]
    return found[-1] if len(found) else None


# ---------------------------------------------------------------------------------------------------------------
# Bench

def model_frequencies(folder, table, periods):
    """f_model at each code in Hz: each code held for 3 ns and ten ring periods, the last eight measured."""
    stimulus, windows, t = [(0.0, 0, 0), (FIRST_START_NS, 1, 0)], [], FIRST_START_NS + 3.0
    for code in range(CODES):
        stimulus.append((t, 1, code))
        hold = 3.0 + 10 * periods[code]
        windows.append((t + 3.0 + periods[code], t + hold))
        t += hold
    stimulus.append((t, 0, 0))
    edges = icarus(folder, table, "model_freq", stimulus)
    found = []
    for code, (start, stop) in enumerate(windows):
        rises = edges[0][(edges[1] == 1) & (edges[0] > start) & (edges[0] < stop)]
        if len(rises) < 3:
            raise BenchError(f"the model gave {len(rises)} CLK_OUT rises at code {code}")
        found.append(2 * (len(rises) - 1) / (rises[-1] - rises[0]) * 1e9)
    return np.array(found)


def plan_edges(folder, table, periods, fixed):
    """EN's cycles [(code, t_rise_ns, t_fall_ns)] and the sweep's start, each fall placed from a model run.

    The model runs each cycle from rest with EN held high. Its first CLK_OUT pulse gives Q's edges and the CK
    rise before each (the table's output and divider delays); EN then falls in the middle of one of the latch's
    windows: Q high (the stop ends this pulse); Q low and CK high, less the latch's own delay (the stop comes at
    once); Q low and CK low (one more pulse). The next cycle starts two ring periods and 3 ns after the fall,
    when the stop is over and the ring is at rest."""
    offsets = []
    for code, where in CYCLES:
        length = 2.0 + 8 * periods[code]
        stimulus = [(0.0, 0, code), (FIRST_START_NS, 1, code), (FIRST_START_NS + length, 0, code)]
        times, levels = icarus(folder, table, f"model_plan{code}", stimulus)
        high = first_after((times, levels), 1, FIRST_START_NS)
        low = first_after((times, levels), 0, high) if high is not None else None
        if low is None:
            raise BenchError(f"the model gave no whole CLK_OUT pulse after EN rose at code {code}")
        q_rise, q_fall = high - fixed["q_out_rise"], low - fixed["q_out_fall"]
        ck_rise = q_fall - fixed["ck_q_fall"]
        ck_fall = ck_rise + periods[code] / 2
        window = {"high": (q_rise, q_fall), "low_early": (q_fall, ck_fall - fixed["q_enl_fall"]),
                  "low_late": (ck_fall, ck_rise + periods[code])}[where]
        if window[1] - window[0] < 0.2:
            raise BenchError(f"the latch's window for a stop at code {code} is {window[1] - window[0]:.3f} ns")
        offsets.append((window[0] + window[1]) / 2 - FIRST_START_NS)
    planned, rise = [], FIRST_START_NS
    for (code, _), offset in zip(CYCLES, offsets):
        planned.append((code, rise, rise + offset))
        rise += offset + 2 * periods[code] + 3.0
    return planned, rise


def edges_stimulus(planned, t_end):
    stimulus = [(0.0, 0, 0)]
    for code, rise, fall in planned:
        stimulus += [(rise - 0.5, 0, code), (rise, 1, code), (fall, 0, code)]
    stimulus.append((t_end, 0, 0))
    return stimulus


def macro_edges_file(path, planned, t_sweep, vdd, sweep, ramp_ns=0.02):
    """model_edges.spice: EN_SRC and the code bits as PWL sources, tsweep and tstop. With sweep, EN rises again at
    t_sweep and the run lasts until the sweep's count stops it; without, the run ends at t_sweep."""
    en, bits = [(0.0, 0.0)], [[(0.0, 0.0)] for _ in range(6)]
    for code, rise, fall in planned:
        en += [(rise, 0.0), (rise + ramp_ns, vdd), (fall, vdd), (fall + ramp_ns, 0.0)]
        for k in range(6):
            level = vdd * ((code >> k) & 1)
            bits[k] += [(rise - 0.5, bits[k][-1][1]), (rise - 0.5 + ramp_ns, level)]
    if sweep:
        for k in range(6):
            bits[k] += [(t_sweep - 0.5, bits[k][-1][1]), (t_sweep - 0.5 + ramp_ns, 0.0)]
        en += [(t_sweep, 0.0), (t_sweep + ramp_ns, vdd)]
    # without the sweep its counter never starts: tsweep lies past the run's end
    t_count, t_stop = (t_sweep, MACRO_STOP_NS) if sweep else (t_sweep + MACRO_STOP_NS, t_sweep)

    def pwl(points):
        return " ".join(f"{t:.4f}n {v:g}" for t, v in points)

    lines = [f"* generated by benches/model.py: the model bench's EN edges", f".param tsweep={t_count:.4f}n",
             f".param tstop={t_stop:.4f}n", f"VEN EN_SRC 0 PWL({pwl(en)})"]
    lines += [f"VEB{k} EB{k} 0 PWL({pwl(bits[k])})" for k in range(6)]
    Path(path).write_text("\n".join(lines) + "\n")


def macro_frequencies(waves, vdd, t_sweep_ns):
    """f_transistors at each code in Hz, from the sweep: the period of TAP that ends at each code's last edge."""
    t, codemon = waves["codemon"]
    tap_times, tap_dirs = stage_tables.crossings(*waves["tap"], vdd / 2)
    segments = stage_tables.segments(t[t > t_sweep_ns * 1e-9], codemon[t > t_sweep_ns * 1e-9])
    found = []
    for code in range(CODES):
        if code not in segments:
            raise BenchError(f"the macro's sweep holds no segment at code {code}")
        start, stop = segments[code]
        inside = (tap_times > start) & (tap_times < stop)
        times, dirs = tap_times[inside], tap_dirs[inside]
        if len(times) < 3:
            raise BenchError(f"{len(times)} TAP edges at code {code}: too few for its period")
        last = times[-1]
        same = times[(dirs == dirs[-1]) & (times < last)]
        # the edge two half periods before the last; a segment holds three
        if not len(same) or same[-1] < start + (stop - start) / 4:
            raise BenchError(f"no settled TAP period at code {code}")
        found.append(1 / (last - same[-1]))
    return np.array(found)


def edge_errors(model_edges, macro_edges, planned, t_end):
    """Worst |model - transistors| of the first rise after each EN rise and of the cycle's last fall, which ends
    the pulse that the stop lets finish (or, for a stop at once, the pulse before EN fell)."""
    worst, report = 0.0, []
    bounds = [rise for _, rise, _ in planned[1:]] + [t_end]
    for (code, rise, fall), until in zip(planned, bounds):
        pairs = {"first rise": (first_after(model_edges, 1, rise, until), first_after(macro_edges, 1, rise, until)),
                 "last fall": (last_before(model_edges, 0, rise, until), last_before(macro_edges, 0, rise, until))}
        for name, (model, macro) in pairs.items():
            if model is None or macro is None:
                raise BenchError(f"no {name} of CLK_OUT at code {code} in the {'model' if model is None else 'macro'}")
            worst = max(worst, abs(model - macro))
            report.append(f"code {code:2d} {name}: model {model:.4f} ns, transistors {macro:.4f} ns")
    return worst, report


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, corner = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]

    # 1. the chain and this corner's table; beside them the macro's sweep, EN high from FIRST_START_NS
    (folder / "sweep").mkdir(exist_ok=True)
    macro_edges_file(folder / "sweep" / "model_edges.spice", [], FIRST_START_NS, vdd, sweep=True)
    ngspice([(folder / "chain", "stage", deck_text(ROOT / "benches/stage.sp", f"stage chain at {corner}")),
             (folder / "sweep", "macro", deck_text(ROOT / "benches/model_macro.sp", f"macro's sweep at {corner}")),
             (folder / "enable", "enable", deck_text(ROOT / "benches/stage_enable.sp", f"enable replica at {corner}")),
             (folder / "start", "start", deck_text(ROOT / "benches/stage_start.sp", f"start replica at {corner}"))])
    cpu_chain = cpu_seconds()
    sweep = read_wrdata(folder / "sweep" / "macro.txt", MACRO_WAVES)
    f_trans = macro_frequencies(sweep, vdd, FIRST_START_NS)
    rows, fixed = stage_tables.build(folder / "chain", folder / "enable", folder / "start", 2.4e-9, vdd)
    table = folder / f"{corner}.tbl"
    stage_tables.write(table, rows, fixed, "python3 benches/model.py (the model bench)", corner)
    periods = stage_tables.period(rows) * 1e9

    # 2. the model: frequency at each code, and the EN cycles' plan
    f_model = model_frequencies(folder, table, periods)
    planned, t_sweep = plan_edges(folder, table, periods, {name: value * 1e9 for name, value in fixed.items()})

    # 3. the macro on the same EN edges, up to where the sweep began in the model's plan
    (folder / "macro").mkdir(exist_ok=True)
    macro_edges_file(folder / "macro" / "model_edges.spice", planned, t_sweep, vdd, sweep=False)
    cpu_before = cpu_seconds()
    ngspice([(folder / "macro", "macro", deck_text(ROOT / "benches/model_macro.sp", f"macro's EN cycles at {corner}"))])
    cpu_macro = cpu_seconds() - cpu_before
    waves = read_wrdata(folder / "macro" / "macro.txt", MACRO_WAVES)

    # 4. the model on EN as the macro's pin saw it
    en_times, en_levels = crossings(*waves["en"], vdd)
    seen = []
    for code, rise, fall in planned:
        up = first_after((en_times, en_levels), 1, rise - 0.1)
        down = first_after((en_times, en_levels), 0, fall - 0.1)
        if up is None or down is None or up > fall:
            raise BenchError(f"the macro's EN pin did not follow the cycle at code {code}")
        seen.append((code, up, down))
    model_edges = icarus(folder, table, "model_edges", edges_stimulus(seen, t_sweep))
    macro_edges = crossings(*waves["clk_out"], vdd)
    edge_err, report = edge_errors(model_edges, macro_edges, seen, t_sweep)

    error = np.abs(f_model - f_trans) / f_trans * 100
    worst = int(np.argmax(error))
    for line in report:
        print(f"model.py: {line}", file=sys.stderr)
    print(f"model.py: worst code {worst}: model {f_model[worst] / 1e6:.2f} MHz, transistors "
          f"{f_trans[worst] / 1e6:.2f} MHz; code 0 {f_trans[0] / 1e6:.2f} MHz, code 63 {f_trans[-1] / 1e6:.2f} MHz",
          file=sys.stderr)
    with open(folder / "frequencies.csv", "w") as out:
        out.write("# generated by benches/model.py\ncode,f_model_mhz,f_transistors_mhz,err_pct\n")
        out.writelines(f"{n},{f_model[n] / 1e6:.4f},{f_trans[n] / 1e6:.4f},{error[n]:.4f}\n" for n in range(CODES))
    print(f"model.py: CPU-s: chain, replicas and the macro's sweep {cpu_chain:.1f}, the macro's EN cycles "
          f"{cpu_macro:.1f}, all simulations {cpu_seconds():.1f}", file=sys.stderr)
    print(f"err_pct = {error.max():.4f}")
    print(f"edge_err_ns = {edge_err:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, stage_tables.TableError, FreqError, OSError, KeyError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
