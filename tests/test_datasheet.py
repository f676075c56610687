# ==========================================================================================
# test_datasheet.py    The datasheet script fails on a missing or malformed record
# ==========================================================================================
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def copy_tree(tmp_path):
    """The files the datasheet reads, in a scratch project root."""
    for name in ("scripts/datasheet.py", "signoff/silringclockgen.limits.toml", "signoff/silringclockgen.toml",
                 "signoff/ring_core.toml", "signoff/pending", "README.md"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def run(root):
    return subprocess.run([sys.executable, str(root / "scripts/datasheet.py")], capture_output=True, text=True,
                          timeout=120)


# ---- missing and malformed records ---------------------------------------------------------
def test_missing_record_fails(tmp_path):
    """With no recorded run the script exits non-zero, names the file and writes no datasheet."""
    root = copy_tree(tmp_path)
    ran = run(root)
    assert ran.returncode != 0
    assert "doc/runs/silringclockgen_values.csv is missing" in ran.stderr, ran.stderr
    assert not (root / "doc/datasheet.md").exists()


def test_record_without_run_line_fails(tmp_path):
    """A recorded table that does not open with the line naming its run is refused."""
    root = copy_tree(tmp_path)
    (root / "doc/runs").mkdir(parents=True)
    (root / "doc/runs/silringclockgen_values.csv").write_text("row,where,value,unit,netlist\nmodel,tt,1.0,%,x\n")
    ran = run(root)
    assert ran.returncode != 0
    assert "does not open with the line that names its run" in ran.stderr, ran.stderr
    assert not (root / "doc/datasheet.md").exists()


def test_missing_crossing_record_fails(tmp_path):
    """The crossing's table is recorded with the macro's run: without it the script names it and stops."""
    root = copy_tree(tmp_path)
    (root / "doc/runs").mkdir(parents=True)
    for config in ("silringclockgen", "ring_core"):
        (root / f"doc/runs/{config}_values.csv").write_text("# a run\nrow,where,value,unit,netlist\nmodel,tt,1.0,%,x\n")
    ran = run(root)
    assert ran.returncode != 0
    assert "doc/runs/crossings_values.csv is missing" in ran.stderr, ran.stderr
    assert not (root / "doc/datasheet.md").exists()
