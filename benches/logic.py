#!/usr/bin/env python3
# ==========================================================================================
# logic.py    The counter's own bench and reset test, in Icarus
# ==========================================================================================
"""Compiles and runs benches/logic_tb.sv (the counter clocked by the real-number model) and
benches/logic_reset_tb.sv, with the kit's clock-gate cell in place of the RTL's own model of it
(SYNTHESIS defined, as Yosys defines it).
Prints failures = N and reset_unknown_bits = N; exits non-zero when a compilation or a run fails
or a figure is missing."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COUNTER = ROOT / "rtl/tm_counter.sv"
BENCH = ROOT / "benches/logic_tb.sv"
RESET_BENCH = ROOT / "benches/logic_reset_tb.sv"


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def kit_verilog():
    """The kit's standard-cell Verilog, under $PDK_ROOT: the environment names the kit's place, never this script."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    folder = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    if not folder.is_dir():
        fail(f"the kit's standard-cell Verilog is not at {folder} (PDK_ROOT={root})")
    return folder


# ---- kit clock gate ------------------------------------------------------------------------
def kit_clock_gate(out):
    """The kit's sg13g2_lgcp_1 and its latch primitive, copied unchanged into one file.

    The kit's whole cell file draws Icarus 'sorry' messages for unrelated cells, so only the
    clock gate is taken from it."""
    folder = kit_verilog()
    cells = (folder / "sg13g2_stdcell.v").read_text()
    udps = (folder / "sg13g2_udp.v").read_text()
    module = re.search(r"(?ms)^module sg13g2_lgcp_1 \(.*?^endmodule", cells)
    latch = re.search(r"(?ms)^primitive ihp_latch \(.*?^endprimitive", udps)
    if not module or not latch:
        fail(f"sg13g2_lgcp_1 or ihp_latch not found under {folder}")
    path = out / "sg13g2_lgcp_1.v"
    path.write_text("// taken unchanged from the kit's sg13g2_udp.v and sg13g2_stdcell.v by benches/logic.py\n"
                    "`timescale 1ns/10ps\n" + latch.group(0) + "\n\n" + module.group(0) + "\n")
    return path


# ---- compile and run -----------------------------------------------------------------------
def build_and_run(name, top, sources, out, defines=()):
    image = out / f"{name}.vvp"
    cmd = ["iverilog", "-g2012", "-Wall", "-DSYNTHESIS", "-s", top, "-o", str(image)]
    cmd += [f"-D{d}" for d in defines] + [str(s) for s in sources]
    built = subprocess.run(cmd, capture_output=True, text=True, timeout=300)
    (out / f"{name}.compile.log").write_text(" ".join(cmd) + "\n" + built.stdout + built.stderr)
    if built.returncode != 0:
        print(built.stdout + built.stderr, file=sys.stderr)
        fail(f"{name}: iverilog failed (exit {built.returncode})")
    # from the project's root, where the model's table path is relative
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=1200, cwd=ROOT)
    (out / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        print(ran.stdout + ran.stderr, file=sys.stderr)
        fail(f"{name}: vvp failed (exit {ran.returncode})")
    return ran.stdout


def figure(text, name, bench):
    found = re.findall(rf"(?m)^{name} = (\d+)$", text)
    if len(found) != 1:
        fail(f"{bench} printed {len(found)} '{name} = N' lines, not one")
    return int(found[0])


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--model", default="model/silringclockgen_model.sv", help="the real-number model's source")
    ap.add_argument("--table", default=None, help="the model's TABLE parameter (default: the model's own)")
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"), help="run folder")
    args = ap.parse_args()

    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            fail(f"{tool} is not installed: the bench cannot run")
    model = Path(args.model)
    model = model if model.is_absolute() else ROOT / model
    for path in (COUNTER, BENCH, RESET_BENCH, model):
        if not path.is_file():
            fail(f"{path} is missing")
    out = Path(args.out)
    out = out if out.is_absolute() else ROOT / out
    out.mkdir(parents=True, exist_ok=True)
    gate = kit_clock_gate(out)

    # ---- counter bench on the model ----
    defines = [f'MODEL_TABLE="{args.table}"'] if args.table else []
    text = text_main = build_and_run("logic_tb", "logic_tb", [BENCH, COUNTER, gate, model], out, defines)
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line)
    checks = figure(text, "checks", "logic_tb")
    failures = figure(text, "failures", "logic_tb")
    if checks == 0:
        fail("logic_tb ran no check")

    # ---- reset test ----
    text = build_and_run("logic_reset_tb", "logic_reset_tb", [RESET_BENCH, COUNTER, gate], out)
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line)
    unknown = figure(text, "reset_unknown_bits", "logic_reset_tb")

    err = re.findall(r"(?m)^count_err_max = ([0-9.]+)$", text_main)
    if len(err) != 1:
        fail("logic_tb printed no 'count_err_max = X' line")
    print(f"count_err_max = {err[0]}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_unknown_bits = {unknown}")


if __name__ == "__main__":
    main()
