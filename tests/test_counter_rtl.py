"""Directed RTL bench of the test-mode counter (rtl/tm_counter.sv) under Icarus Verilog.

Compiles tests/cases/tm_counter_tb.sv with the counter and runs it; the bench prints its own
'N passed, N failed' line, and this test asserts that nothing failed.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests/cases/tm_counter_tb.sv", ROOT / "rtl/tm_counter.sv"]


def test_counter_rtl(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed: the bench cannot run"
    image = tmp_path / "tm_counter_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stdout + built.stderr
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    tally = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", ran.stdout)
    assert tally, "the bench printed no 'N passed, N failed' line:\n" + ran.stdout
    passed, failed = map(int, tally[-1])
    assert failed == 0, ran.stdout
    assert passed >= 60, f"only {passed} checks ran:\n{ran.stdout}"


def test_counter_synthesisable(tmp_path):
    """Yosys read_slang accepts the counter as synthesisable RTL (the clock gate as a kit cell)."""
    assert shutil.which("yosys"), "Yosys is not installed: the check cannot run"
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    assert liberty.exists(), f"the kit's standard-cell Liberty is not at {liberty}"
    script = f"read_liberty -lib {liberty}; read_slang {ROOT / 'rtl/tm_counter.sv'} --top tm_counter; synth -top tm_counter; stat"
    done = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "sg13g2_lgcp_1" in done.stdout, "the clock gate did not stay the kit cell:\n" + done.stdout
