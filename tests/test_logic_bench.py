# ==========================================================================================
# test_logic_bench.py    The logic bench's runner fails when it cannot run
# ==========================================================================================
import os
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches/logic.py"


# ---- missing inputs ----------------------------------------------------------------------
def test_missing_model_fails(tmp_path):
    """Without the model's source the runner exits non-zero and prints no figure."""
    ran = subprocess.run([sys.executable, str(RUNNER), "--model", str(tmp_path / "absent_model.sv"),
                          "--out", str(tmp_path / "run")], capture_output=True, text=True, timeout=120)
    assert ran.returncode != 0, ran.stdout + ran.stderr
    assert "failures =" not in ran.stdout and "reset_unknown_bits =" not in ran.stdout, ran.stdout
    assert "absent_model.sv is missing" in ran.stderr, ran.stderr



def test_missing_table_fails(tmp_path):
    """A table the model cannot open stops the bench: non-zero exit and no figure."""
    ran = subprocess.run([sys.executable, str(RUNNER), "--table", str(tmp_path / "nokit.tbl"),
                          "--out", str(tmp_path / "run")], capture_output=True, text=True, timeout=300)
    assert ran.returncode != 0, ran.stdout + ran.stderr
    assert "failures =" not in ran.stdout and "reset_unknown_bits =" not in ran.stdout, ran.stdout
    assert "cannot open the table" in ran.stderr, ran.stderr


def test_missing_pdk_root_fails(tmp_path):
    """Without PDK_ROOT the runner names what is missing and prints no figure: it knows no place of the kit."""
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    ran = subprocess.run([sys.executable, str(RUNNER), "--out", str(tmp_path / "run")], capture_output=True,
                         text=True, timeout=300, env=env)
    assert ran.returncode != 0, ran.stdout + ran.stderr
    assert "failures =" not in ran.stdout and "reset_unknown_bits =" not in ran.stdout, ran.stdout
    assert "PDK_ROOT is not set" in ran.stderr, ran.stderr
