# ==========================================================================================
# test_stage_tables.py    model/stage_tables.py on a run of known delays
# ==========================================================================================
"""model/stage_tables.py on the stage runs of known delays that tests/make_stage_cases.py writes into
tests/cases/stage_known/, and on copies of it with a file, a column or an edge taken away."""

import gzip
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import make_stage_cases as known  # noqa: E402
import stage_tables  # noqa: E402

CASE = ROOT / "tests" / "cases" / "stage_known"
VDD = 1.2


@pytest.fixture
def run(tmp_path):
    """A run folder holding the known runs' stage.txt, clock.txt, enable.txt and start.txt."""
    for name in ("stage.txt", "clock.txt", "enable.txt", "start.txt"):
        (tmp_path / name).write_bytes(gzip.decompress((CASE / f"{name}.gz").read_bytes()))
    return tmp_path


def expected():
    return np.array([[f(k, n) for k in range(5) for f in (known.rise_delay, known.fall_delay)]
                     + [known.ENL_NAND[n], known.tap_ck_rise(n), known.tap_ck_fall(n), known.start_excess(n)]
                     for n in range(stage_tables.CODES)])


def test_known_delays(run):
    rows, fixed = stage_tables.build(run, run, run, known.TCODE, VDD)
    assert np.abs(rows - expected()).max() < 1e-15
    for name in stage_tables.FIXED:
        assert fixed[name] == pytest.approx(known.FIXED[name], abs=1e-15)


def test_table_round_trip(run, tmp_path):
    rows, fixed = stage_tables.build(run, run, run, known.TCODE, VDD)
    path = tmp_path / "tt.tbl"
    stage_tables.write(path, rows, fixed, "python3 tests/test_stage_tables.py", "tt")
    assert path.read_text().startswith("# made by: python3 tests/test_stage_tables.py\n")
    again, fixed_again = stage_tables.read(path)
    assert np.abs(again - rows * 1e9).max() < 1e-6
    assert stage_tables.period(again)[0] == pytest.approx(sum(expected()[0, :10]) * 1e9, abs=1e-5)


def drop_columns(path, first, count=2):
    data = np.loadtxt(path, ndmin=2)
    np.savetxt(path, np.delete(data, range(first, first + count), axis=1))


def flatten(path, column, t_from):
    """Hold one wave at its level from t_from on, so that its later edges are missing."""
    data = np.loadtxt(path, ndmin=2)
    late = data[:, 0] >= t_from
    data[late, column] = data[np.argmax(late) - 1, column]
    np.savetxt(path, data)


def test_missing_file(run):
    (run / "clock.txt").unlink()
    with pytest.raises(stage_tables.TableError, match="cannot read"):
        stage_tables.build(run, run, run, known.TCODE, VDD)


def test_missing_column(run):
    drop_columns(run / "stage.txt", 19)
    with pytest.raises(stage_tables.TableError, match="columns"):
        stage_tables.build(run, run, run, known.TCODE, VDD)


def test_missing_edge(run):
    # Y of position 3 (columns 16, 17) stops switching half way through the run
    flatten(run / "stage.txt", 17, 60e-9)
    with pytest.raises(stage_tables.TableError, match="not found"):
        stage_tables.build(run, run, run, known.TCODE, VDD)


def test_missing_code(run):
    data = np.loadtxt(run / "stage.txt", ndmin=2)
    data[data[:, 1] == 40, 1] = 39
    np.savetxt(run / "stage.txt", data)
    with pytest.raises(stage_tables.TableError, match="no segment at codes \\[40\\]"):
        stage_tables.build(run, run, run, known.TCODE, VDD)


def test_missing_replica_edge(run):
    # the replica's ENL (column 5) stays high after 100 ns: the stop arc and later codes' starts are missing
    flatten(run / "enable.txt", 5, 100e-9)
    with pytest.raises(stage_tables.TableError, match="not found"):
        stage_tables.build(run, run, run, known.TCODE, VDD)


def test_command_fails_on_a_broken_run(run, tmp_path):
    (run / "stage.txt").write_text("")
    done = subprocess.run([sys.executable, str(ROOT / "model/stage_tables.py"), str(run), str(run), str(run), "--out",
                           str(tmp_path / "x.tbl"), "--vdd", "1.2", "--corner", "tt"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "stage_tables:" in done.stderr
    assert not (tmp_path / "x.tbl").exists()


def test_read_refuses_a_short_table(run, tmp_path):
    rows, fixed = stage_tables.build(run, run, run, known.TCODE, VDD)
    path = tmp_path / "tt.tbl"
    stage_tables.write(path, rows, fixed, "python3 tests/test_stage_tables.py", "tt")
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(stage_tables.TableError, match="63 code lines"):
        stage_tables.read(path)


def test_start_excess_of_each_code(run):
    # code 0 carries the replica's own excess; each bit adds its opening time times the speed it lends
    rows, _ = stage_tables.build(run, run, run, known.TCODE, VDD)
    assert rows[0, -1] == pytest.approx(known.START_E0, abs=1e-15)
    assert rows[63, -1] == pytest.approx(known.start_excess(63), abs=1e-15)
    assert rows[63, -1] > rows[31, -1] > rows[0, -1]


def test_missing_start_edge(run):
    # the start replica's tap (column 5) stays low after 45 ns: the windows of bits 4 and 5 have no first rise
    flatten(run / "start.txt", 5, 45e-9)
    with pytest.raises(stage_tables.TableError, match="EN-to-tap time not found at code 16"):
        stage_tables.build(run, run, run, known.TCODE, VDD)
