# ==========================================================================================
# test_layout_rules.py    The project's LU.b and wide-metal spacing measure
# ==========================================================================================
import pathlib
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def substrate_tie(cell, x, y):
    box(cell, ACTIV, x, y, x + 1.0, y + 0.3)
    box(cell, PSD, x - 0.03, y - 0.03, x + 1.03, y + 0.33)


def write(tmp_path, cell):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / f"{cell.name}.gds"
    library.write_gds(str(path))
    return str(path)


def clean_cell():
    """An NMOS area 5 um from a tie, a PMOS area in a well, wide lines with legal neighbours."""
    cell = gdstk.Cell("clean")
    substrate_tie(cell, 0, 0)
    box(cell, ACTIV, 0, 5.0, 1.0, 6.0)
    box(cell, NWELL, 30.0, 0, 40.0, 10.0)
    box(cell, ACTIV, 32.0, 2.0, 33.0, 3.0)             # N+ inside the well: no tie needed
    box(cell, METAL1, 0, 10.0, 5.0, 10.44)              # wide line
    box(cell, METAL1, 0, 10.66, 5.0, 10.82)             # 0.22 um away
    box(cell, METAL2, 0, 20.0, 5.0, 20.5)               # wide line
    box(cell, METAL2, 0, 20.74, 5.0, 20.94)             # 0.24 um away
    box(cell, METAL1, 10.0, 10.0, 10.3, 15.0)           # exactly 0.3 um: not wide
    box(cell, METAL1, 10.48, 10.0, 10.64, 15.0)         # 0.18 um away is then enough
    return cell


def test_clean_layout_passes(tmp_path):
    assert rules.check(write(tmp_path, clean_cell())) == []


# Each case adds shapes to the clean layout that break one rule once.
BREAKS = {
    "nplus_far_from_tie": ("LU.b", [(ACTIV, 0, 25.0, 1.0, 26.0)]),              # 24.7 um above the tie
    "part_of_an_active_far_from_tie": ("LU.b", [(ACTIV, 0, 8.0, 0.3, 24.0)]),  # starts near it, ends beyond 20 um
    "metal1_beside_wide_line": ("M1.e", [(METAL1, 0, 30.0, 3.0, 30.4),          # 0.4 um wide
                                         (METAL1, 0, 30.6, 3.0, 30.76)]),       # 0.20 um away over 3 um
    "metal2_beside_wide_line": ("M2.e", [(METAL2, 0, 30.0, 3.0, 30.5),
                                         (METAL2, 0, 30.72, 3.0, 30.92)]),      # 0.22 um away
    "topmetal2_beside_wide_line": ("TM2", [(TOPMETAL2, 100.0, 0, 106.0, 60.0),  # 6 um wide, 60 um long
                                           (TOPMETAL2, 110.0, 0, 112.0, 60.0)]),  # 4 um away
}


@pytest.mark.parametrize("case", sorted(BREAKS))
def test_each_rule_is_broken_once(tmp_path, case):
    rule, shapes = BREAKS[case]
    cell = clean_cell()
    for layer, *corners in shapes:
        box(cell, layer, *corners)
    found = rules.check(write(tmp_path, cell))
    assert len(found) == 1 and found[0].startswith(rule)


def test_short_run_beside_wide_line_is_legal(tmp_path):
    cell = clean_cell()
    box(cell, METAL1, 0, 30.0, 3.0, 30.4)
    box(cell, METAL1, 0, 30.6, 0.9, 30.76)              # 0.9 um run
    assert rules.check(write(tmp_path, cell)) == []


def test_very_wide_line_breaks_m2_f(tmp_path):
    cell = clean_cell()
    box(cell, METAL2, 50.0, 0, 62.0, 12.0)              # 12 um square
    box(cell, METAL2, 62.5, 0, 63.0, 12.0)              # 0.5 um away over 12 um
    found = rules.check(write(tmp_path, cell))
    assert [f[:4] for f in found] == ["M2.f"]


def test_unreadable_layouts_fail(tmp_path):
    with pytest.raises(rules.Unreadable):
        rules.check(str(tmp_path / "missing.gds"))
    cell = clean_cell()
    cell.add(gdstk.Polygon([(0, 40), (2, 40), (1, 41)], layer=8, datatype=0))
    with pytest.raises(rules.Unreadable):
        rules.check(write(tmp_path, cell))


def test_command_exit_status(tmp_path):
    good = write(tmp_path, clean_cell())
    bad_cell = clean_cell()
    box(bad_cell, ACTIV, 0, 25.0, 1.0, 26.0)
    bad_cell.name = "bad"
    bad = write(tmp_path, bad_cell)
    script = str(ROOT / "layout" / "rules.py")
    assert subprocess.run([sys.executable, script, good]).returncode == 0
    assert subprocess.run([sys.executable, script, bad]).returncode == 1
    assert subprocess.run([sys.executable, script, str(tmp_path / "none.gds")]).returncode == 2
