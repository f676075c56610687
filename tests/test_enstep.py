# ==========================================================================================
# test_enstep.py    scripts/enstep.py on runs of known pulses
# ==========================================================================================
"""scripts/enstep.py on raw files of known pulses (written by tests/make_enstep_cases.py into tests/cases/), and the
clock-path bench's include against the analog top."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import enstep  # noqa: E402
from freq import FreqError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2


def figures(name):
    return enstep.enstep(enstep.read_raw(CASES / name), VDD)


@pytest.mark.parametrize("name, worst, settle, slow", [
    ("enstep_order_a.raw.gz", "xfc_m005", 1.995, "xfc_p005"),
    ("enstep_order_b.raw.gz", "xfc_p005", 2.005, "xfc_m005"),
])
def test_known_pulses_in_both_orders(name, worst, settle, slow):
    found, rows = figures(name)
    assert found["min_pulse_pct"] == pytest.approx(30.0, abs=0.05)
    assert min(rows, key=lambda row: row["min_pulse_pct"])["case"] == worst
    assert found["enl_settle_ns"] == pytest.approx(settle, abs=0.002)
    assert max(rows, key=lambda row: row["enl_settle_ns"])["case"] == slow
    assert found["enl_swing_ps"] == pytest.approx(1900, abs=2)
    assert sorted(round(row["offset_ps"], 1) for row in rows) == [-5.0, 5.0]


def test_runt_counts_as_zero():
    found, rows = figures("enstep_runt.raw.gz")
    assert found["min_pulse_pct"] == 0.0
    assert "CKDIV" in min(rows, key=lambda row: row["min_pulse_pct"])["note"]


def test_whole_macro_case():
    found = enstep.macro(enstep.read_raw(CASES / "enstep_macro.raw.gz"), VDD, 8.5e-9)
    assert found["min_pulse_pct"] == pytest.approx(40.0, abs=0.05)
    assert found["offset_ps"] == pytest.approx(10.0, abs=0.1)
    assert found["enl_settle_ns"] == pytest.approx(8.6 + 0.4 * 0.9 / 0.95 - 8.51, abs=0.002)


def test_truncated_file_fails():
    with pytest.raises(FreqError, match="values, not"):
        enstep.read_raw(CASES / "enstep_truncated.raw.gz")


def test_missing_file_fails():
    with pytest.raises(FreqError, match="cannot read"):
        enstep.read_raw(CASES / "no_such_run.raw")


def test_edge_off_its_nominal_offset_fails():
    waves = enstep.read_raw(CASES / "enstep_order_a.raw.gz")
    for signal in enstep.SIGNALS:
        waves[f"xfc_m010.{signal}"] = waves.pop(f"xfc_m005.{signal}")
    with pytest.raises(FreqError, match="not -10 ps"):
        enstep.enstep(waves, VDD)


def test_case_without_a_vector_fails():
    waves = enstep.read_raw(CASES / "enstep_order_a.raw.gz")
    del waves["xfc_p005.enl"]
    with pytest.raises(FreqError, match="lacks enl"):
        enstep.enstep(waves, VDD)


def test_command_line_prints_the_figure_and_fails_on_garbled_input():
    done = subprocess.run([sys.executable, ROOT / "scripts" / "enstep.py", "cases",
                           str(CASES / "enstep_order_b.raw.gz"), "--vdd", "1.2"], capture_output=True, text=True)
    assert done.returncode == 0
    assert re.search(r"^min_pulse_pct = 30(\.0*)?$", done.stdout, re.M)
    done = subprocess.run([sys.executable, ROOT / "scripts" / "enstep.py", "cases",
                           str(CASES / "enstep_truncated.raw.gz"), "--vdd", "1.2"], capture_output=True, text=True)
    assert done.returncode == 1 and "min_pulse_pct" not in done.stdout


def block_lines(path, names):
    """The instance and wire-load lines of the clock path in a netlist, by name, as token lists."""
    found = {}
    for line in Path(path).read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0] in names:
            found[tokens[0]] = [token.upper() for token in tokens[1:]]
    return found


def test_clock_path_is_the_macros():
    names = {"XBUF", "XENL", "XDIV", "XOUT", "CWTAP", "CWCK", "CWQ", "CWENL"}
    top = block_lines(ROOT / "analog" / "silringclockgen.spice", names)
    bench = block_lines(ROOT / "benches" / "clock_path.spice", names)
    assert set(top) == names
    assert bench == top


def test_early_moves_the_nominal_offsets():
    waves = enstep.read_raw(CASES / "enstep_order_a.raw.gz")
    with pytest.raises(FreqError, match="not -10 ps"):
        enstep.enstep(waves, VDD, early=5e-12)
    found, rows = enstep.enstep(waves, VDD, early=-5e-12, tolerance=5.1e-12)
    assert found["min_pulse_pct"] == pytest.approx(30.0, abs=0.05)
