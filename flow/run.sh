#!/usr/bin/env bash
# ==========================================================================================
# run.sh    The counter through the kit's stock OpenROAD flow, then timed at each corner
# ==========================================================================================
# The flow repairs at the slow and fast Liberty corners together (flow/config.mk); timing.tcl
# then times the routed counter with its extracted wires, one corner a session. Prints
# setup_slack_ns, hold_slack_ns (worst of both corners) and violations (routing, antenna,
# slew, capacitance, fanout), and the CPU time of all it ran. Exits non-zero when a step
# fails or a figure is not found.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
work="$(mkdir -p "$work" && cd "$work" && pwd)"
fail() { echo "flow: $*" >&2; exit 1; }
: "${FLOW_HOME:?FLOW_HOME is not set}"

# a whole run every time: make would otherwise keep the stages of an earlier one
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# ---- flow --------------------------------------------------------------------------------
# one thread: global placement otherwise spins threads that cost CPU time and buy nothing here
NUM_CORES=1 make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
  WORK_HOME="$work" > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; fail "the flow failed"; }

results="$work/results/ihp-sg13g2/tm_counter/base"
logs="$work/logs/ihp-sg13g2/tm_counter/base"
lib="$FLOW_HOME/platforms/ihp-sg13g2/lib"

# ---- timing, one corner a session ----------------------------------------------------------
for corner in slow:sg13g2_stdcell_slow_1p08V_125C.lib fast:sg13g2_stdcell_fast_1p32V_m40C.lib; do
  name="${corner%%:*}"
  ODB="$results/6_final.odb" SPEF="$results/6_final.spef" LIB="$lib/${corner#*:}" \
    SDC="$root/flow/constraint.sdc" CORNER="$name" \
    openroad -exit -no_init "$root/flow/timing.tcl" > "$work/timing_$name.log" 2>&1 \
    || { tail -20 "$work/timing_$name.log" >&2; fail "timing at $name failed"; }
done

# ---- figures -----------------------------------------------------------------------------
python3 - "$work" "$logs/5_2_route.log" <<'PY'
import re, sys
from pathlib import Path
work, route_log = Path(sys.argv[1]), Path(sys.argv[2])

def one(text, pattern, where):
    found = re.findall(pattern, text, re.M)
    if not found:
        sys.exit(f"flow: '{pattern}' not found in {where}")
    return found

figures = {}
for corner in ("slow", "fast"):
    text = (work / f"timing_{corner}.log").read_text()
    for name in ("setup_slack_ns", "hold_slack_ns", "slew_violations", "cap_violations", "fanout_violations"):
        value = one(text, rf"^{corner}\.{name} = (\S+)$", f"timing_{corner}.log")[-1]
        figures[(corner, name)] = float(value)
    nets = one(text, r"Found (\d+) net violations", f"timing_{corner}.log")[-1]
    pins = one(text, r"Found (\d+) pin violations", f"timing_{corner}.log")[-1]
    figures[(corner, "antenna")] = int(nets) + int(pins)
# detailed routing's last count of DRC violations
routing = int(one(route_log.read_text(), r"Number of violations = (\d+)", route_log.name)[-1])

setup = min(figures[(c, "setup_slack_ns")] for c in ("slow", "fast"))
hold = min(figures[(c, "hold_slack_ns")] for c in ("slow", "fast"))
counts = {"routing": routing,
          "antenna": max(figures[(c, "antenna")] for c in ("slow", "fast")),
          "slew": max(figures[(c, "slew_violations")] for c in ("slow", "fast")),
          "capacitance": max(figures[(c, "cap_violations")] for c in ("slow", "fast")),
          "fanout": max(figures[(c, "fanout_violations")] for c in ("slow", "fast"))}
for corner in ("slow", "fast"):
    print(f"# {corner}: setup {figures[(corner, 'setup_slack_ns')]:.4f} ns, hold {figures[(corner, 'hold_slack_ns')]:.4f} ns")
print("# violations: " + ", ".join(f"{k} {int(v)}" for k, v in counts.items()))
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"violations = {int(sum(counts.values()))}")
PY

# ---- CPU time of everything above (user + system of the finished children) ------------------
times > "$work/times.txt"
awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "# flow CPU time: %.0f s (user + system)\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$work/times.txt"
