# ==========================================================================================
# test_collect.py    scripts/collect.py on run folders of known figures
# ==========================================================================================
"""scripts/collect.py on run folders built here, laid out as signoff sim leaves them: BENCH@CORNER/spec/BENCH/RUN/
with the bench script's post.log and the deck's run.log, beside BENCH@CORNER.log and .rc."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import collect  # noqa: E402

CONFIG = ROOT / "signoff" / "crossings.toml"


def run(runs, bench, corner, folders, rc=0, log="Not a sign-off.\n"):
    """One hand run; folders = {run folder: (post.log text, run.log text)}."""
    stem = runs / f"{bench}@{corner}"
    for name, (post, deck) in folders.items():
        folder = stem / "spec" / bench / name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(post)
        (folder / "run.log").write_text(deck)
    (runs / f"{bench}@{corner}.log").write_text(log)
    (runs / f"{bench}@{corner}.rc").write_text(f"{rc}\n")


def test_crossing_table_of_known_figures(tmp_path):
    run(tmp_path, "ends", "fs_high_cold", {"fs_high_cold": ("f_code0_mhz = 368.04\nf_code63_mhz = 1062.61\n", "")})
    run(tmp_path, "sweep", "fs_high_cold", {"fs_high_cold": (
        "min_step_pct = -0.0741\nmax_step_pct = 4.164\nmin_carry_pct = -0.0741\nfit_k = 24.2\nfit_f_pct = 23.1\n", "")},
        rc=1)
    run(tmp_path, "idle", "fs_high_cold", {"fs_high_cold": ("", "Doing analysis at TEMP = 0.000000\n"
                                                              "i_off_na            =  3.312e+00 from=  1e-06 to=  2e-06\n")})
    run(tmp_path, "startup", "fs_high_cold", {"fs_high_cold_code_63.0": ("max_err_pct = 0.00021\n", "")})
    rows, failed = collect.crossings(tmp_path, CONFIG)
    line = next(row for row in rows if row.startswith("| fs_high_cold"))
    assert "| fs, 1.32 V, 0 C | 368.0 / 1062.6 | -0.074 / 4.164 | -0.074 | 24.2 / 23.1 | 0.0002 | 3.3 | not run | not run |" in line
    assert failed == []
    assert "| sf_low_hot | sf, 1.08 V, 85 C | not run |" in "\n".join(rows)
    assert rows[-1] == "Every run gave its figures."


def test_crossing_run_with_no_figure_is_listed_as_failed(tmp_path):
    run(tmp_path, "codestep", "sf_low_hot", {"sf_low_hot": (
        "freq.py: the change 0->63 at 40.000 ns has too few ring periods around it\n", "")}, rc=1)
    run(tmp_path, "enstop", "sf_low_hot", {"sf_low_hot": ("min_pulse_pct = 47.04\n", "")})
    rows, failed = collect.crossings(tmp_path, CONFIG)
    assert [(entry.bench, entry.corner) for entry in failed] == [("codestep", "sf_low_hot")]
    text = "\n".join(rows)
    assert "| **failed** | 47.0 |" in text
    assert "- codestep at sf_low_hot: exit status 1; freq.py: the change 0->63" in text


def test_crossing_run_of_an_unknown_corner_is_an_error(tmp_path):
    run(tmp_path, "ends", "nokit_corner", {"x": ("f_code0_mhz = 1\nf_code63_mhz = 2\n", "")})
    with pytest.raises(collect.CollectError, match="no column or corner"):
        collect.crossings(tmp_path, CONFIG)


def test_empty_or_misnamed_runs_are_an_error(tmp_path):
    with pytest.raises(collect.CollectError, match="holds no run"):
        collect.crossings(tmp_path, CONFIG)
    done = subprocess.run([sys.executable, ROOT / "scripts" / "collect.py", "carries", str(tmp_path),
                           str(tmp_path / "out.md")], capture_output=True, text=True)
    assert done.returncode == 2 and "collect.py:" in done.stderr and not (tmp_path / "out.md").exists()


@pytest.mark.parametrize("low, high", [("sample_3", "sample_17"), ("sample_17", "sample_3")])
def test_carries_worst_is_the_smallest_sample_in_either_order(tmp_path, low, high):
    """Two samples at one corner with unequal carries, each in turn the smaller, and a second corner."""
    run(tmp_path, "carries", "tt", {low: ("step_15_16_pct = 0.812\nstep_31_32_pct = 1.5\n", ""),
                                    high: ("step_15_16_pct = 1.204\nstep_31_32_pct = 1.1\n", "")})
    run(tmp_path, "carries", "ss_hot", {"sample_0": ("step_15_16_pct = 0.95\nstep_31_32_pct = 0.4\n", "")})
    rows, failed = collect.carries(tmp_path)
    text = "\n".join(rows)
    assert failed == []
    assert f"| step_15_16_pct | tt | 0.812 | {low} | 2 |" in text
    assert f"| step_31_32_pct | tt | 1.1 | {high} | 2 |" in text
    assert "- step_15_16_pct = 0.812 at tt, " + low in text
    assert "- step_31_32_pct = 0.4 at ss_hot, sample_0" in text


def test_carries_command_line_writes_the_table_and_fails_on_a_dead_corner(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    run(runs, "carries", "tt", {"sample_0": ("step_15_16_pct = 0.8\n", "")})
    run(runs, "carries", "ff_hot", {"sample_0": ("", "Error: timestep too small\n")}, rc=1)
    out = tmp_path / "carries.md"
    done = subprocess.run([sys.executable, ROOT / "scripts" / "collect.py", "carries", str(runs), str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "- carries at ff_hot: exit status 1; Error: timestep too small" in out.read_text()
    assert out.read_text().startswith("<!-- generated by: python3 scripts/collect.py carries")


def test_garbled_figure_lines_are_not_figures(tmp_path):
    run(tmp_path, "carries", "tt", {"sample_0": ("step_15_16_pct = 0.8.1\nstep_31_32_pct = nan\n= 3\n", "")})
    rows, failed = collect.carries(tmp_path)
    assert len(failed) == 1 and "Runs that failed" in "\n".join(rows)


# ---- pushing and drift -------------------------------------------------------------------------------------------
sys.path.insert(0, str(ROOT / "tests"))
from make_cases import ramps  # noqa: E402

PUSH_CONFIG = ROOT / "benches" / "pushing.toml"


def pushing_wave(path, f_by_code, vdd, duty=0.55, periods=8, edge=20e-12):
    """The pushing bench's waves (tap, clk_out, codemon) at the corner's vdd: codes 0, 31 and 63 held `periods` ring
    periods each, TAP at f_by_code[code], CLK_OUT at half its rate, high for `duty` of its own period."""
    rises, changes, now = [], [], 1e-9
    for code in (0, 31, 63):
        changes.append((now + 150e-12 if rises else 0.0, code))
        for _ in range(periods):
            rises.append(now)
            now += 1 / f_by_code[code]
    rises.append(now)
    tap_toggles = sorted(rises + [a + (b - a) / 2 for a, b in zip(rises, rises[1:])])
    out_toggles = []
    for a, b in zip(rises[::2], rises[2::2]):
        out_toggles += [a + 100e-12, a + 100e-12 + duty * (b - a)]
    t = np.unique(np.r_[0.0, [x + d for x in tap_toggles + out_toggles for d in (-edge / 2, edge / 2)],
                        [when + d for when, _ in changes for d in (-1e-13, 0.0)], now + 1e-9])
    code = np.zeros(len(t))
    for start, value in changes:
        code[t >= start] = value
    swing = vdd / 1.2  # make_cases' ramps swing 1.2 V
    columns = [(t, swing * ramps(t, tap_toggles, edge)), (t, swing * ramps(t, out_toggles, edge)), (t, code)]
    path.parent.mkdir(parents=True)
    np.savetxt(path, np.column_stack([part for pair in columns for part in pair]), fmt="%.9e")


def test_pushing_and_drift_of_known_waves(tmp_path):
    """Known answers: at tt each code moves by +12 % at 1.32 V and -12 % at 1.08 V (100 %/V), by +1.7 % at 0 C and
    -1.7 % at 85 C (-0.04 %/C); at ss the supply moves it unequally, -15 % and +4 % (79.2 %/V). The duty cycle is 55 %."""
    base = {0: 300e6, 31: 600e6, 63: 850e6}
    scale = {("tt", "1v08"): 0.88, ("tt", "1v20"): 1.0, ("tt", "1v32"): 1.12, ("tt", "0c"): 1.017,
             ("tt", "85c"): 0.983, ("ss", "1v08"): 0.85, ("ss", "1v20"): 1.0, ("ss", "1v32"): 1.04,
             ("ss", "0c"): 1.0, ("ss", "85c"): 1.0}
    vdd = {"1v08": 1.08, "1v32": 1.32}
    for (process, point), factor in scale.items():
        corner = f"{process}_{point}"
        pushing_wave(tmp_path / f"pushing@{corner}" / "spec" / "pushing" / corner / "ends.txt",
                     {code: f * factor for code, f in base.items()}, vdd.get(point, 1.2))
        (tmp_path / f"pushing@{corner}.rc").write_text("0\n")
        (tmp_path / f"pushing@{corner}.log").write_text("Not a sign-off.\n")
    rows, failed = collect.pushing(tmp_path, PUSH_CONFIG)
    text = "\n".join(rows)
    assert "| tt | 31 | 600.0 | +100.0 | -0.0400 |" in text, text
    assert "| ss | 63 | 850.0 | +79.2 | +0.0000 |" in text, text
    assert "| tt | 55.0 / 55.0 / 55.0 / 55.0 / 55.0 |" in text, text
    # ff was not run: its row says so, and the table fails
    assert "| ff | all | **failed: no figures at 1.08 V, 27 C** |" in text, text
    assert failed


def test_pushing_run_without_waves_is_listed_as_failed(tmp_path):
    (tmp_path / "pushing@tt_1v20").mkdir()
    (tmp_path / "pushing@tt_1v20.rc").write_text("1\n")
    (tmp_path / "pushing@tt_1v20.log").write_text("ERROR: ngspice stopped\n")
    rows, failed = collect.pushing(tmp_path, PUSH_CONFIG)
    assert [run.corner for run in failed if hasattr(run, "corner")] == ["tt_1v20"]
    assert any("pushing at tt_1v20: exit status 1" in row and "is missing" in row for row in rows)


def test_pushing_rejects_a_run_of_another_corner(tmp_path):
    (tmp_path / "pushing@nokit_1v20").mkdir()
    with pytest.raises(collect.CollectError):
        collect.pushing(tmp_path, PUSH_CONFIG)
