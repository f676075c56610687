# ==========================================================================================
# test_counter_rtl.py    Test-mode counter and its d_cosim wrapper in Icarus
# ==========================================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
COUNTER = ROOT / "rtl/tm_counter.sv"
WRAPPER = ROOT / "rtl/tm_counter_cosim.sv"


# ---- helpers -----------------------------------------------------------------------------
def run_bench(tmp_path, sources):
    """Compile and run an Icarus bench; return its output and its 'N passed, N failed' tally."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed: the bench cannot run"
    image = tmp_path / "bench.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stdout + built.stderr
    assert "warning" not in built.stderr.lower(), built.stderr
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    tally = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", ran.stdout)
    assert tally, "the bench printed no 'N passed, N failed' line:\n" + ran.stdout
    passed, failed = map(int, tally[-1])
    return ran.stdout, passed, failed


# ---- counter -----------------------------------------------------------------------------
def test_counter_rtl(tmp_path):
    """Counts, TM phases, abort, dead CKDIV, saturation, and RST_N against TM = 0."""
    out, passed, failed = run_bench(tmp_path, [ROOT / "tests/cases/tm_counter_tb.sv", COUNTER])
    assert failed == 0, out
    assert passed >= 80, f"only {passed} checks ran:\n{out}"


def test_reset_before_any_clock(tmp_path):
    """RST_N with both clocks stopped leaves no unknown output bit."""
    out, _, _ = run_bench(tmp_path, [ROOT / "tests/cases/tm_counter_tb.sv", COUNTER])
    figure = re.findall(r"(?m)^reset_unknown_bits = (\d+)$", out)
    assert figure, "the bench printed no reset_unknown_bits line:\n" + out
    assert int(figure[0]) == 0, out
    assert "FAIL" not in out.split("reset_unknown_bits")[0], out


def test_reset_test_sees_a_missing_reset(tmp_path):
    """With COUNT's reset removed by a deliberate test patch, the reset check fails."""
    assert shutil.which("patch"), "patch is not installed: the planted bug cannot be applied"
    copy = tmp_path / "tm_counter.sv"
    applied = subprocess.run(["patch", "-o", str(copy), str(COUNTER), str(ROOT / "tests/cases/count_without_reset.patch")],
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    out, _, failed = run_bench(tmp_path, [ROOT / "tests/cases/tm_counter_tb.sv", copy])
    figure = re.findall(r"(?m)^reset_unknown_bits = (\d+)$", out)
    assert figure and int(figure[0]) == 10, out
    assert failed > 0, out


# ---- d_cosim wrapper ---------------------------------------------------------------------
def test_wrapper_flags_unknown(tmp_path):
    """The wrapper raises UNKNOWN for an x, sends clean bits, and drops the flag after RST_N."""
    out, passed, failed = run_bench(tmp_path, [ROOT / "tests/cases/tm_counter_cosim_tb.sv", WRAPPER, COUNTER])
    assert failed == 0, out
    assert passed >= 7, f"only {passed} checks ran:\n{out}"


# ---- synthesis ---------------------------------------------------------------------------
def test_counter_synthesisable(tmp_path):
    """Yosys read_slang takes the counter as synthesisable RTL, the clock gate as the kit cell."""
    assert shutil.which("yosys"), "Yosys is not installed: the check cannot run"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: the check needs the kit's Liberty under it"
    liberty = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    assert liberty.exists(), f"the kit's standard-cell Liberty is not at {liberty}"
    script = f"read_liberty -lib {liberty}; read_slang {COUNTER} --top tm_counter; synth -top tm_counter; stat"
    done = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "sg13g2_lgcp_1" in done.stdout, "the clock gate did not stay the kit cell:\n" + done.stdout
