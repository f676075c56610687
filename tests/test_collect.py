# ==========================================================================================
# test_collect.py    scripts/collect.py on run folders of known figures
# ==========================================================================================
"""scripts/collect.py on run folders built here, laid out as signoff sim leaves them: BENCH@CORNER/spec/BENCH/RUN/
with the bench script's post.log and the deck's run.log, beside BENCH@CORNER.log and .rc."""

import subprocess
import sys
from pathlib import Path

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
