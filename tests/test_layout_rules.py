# ==========================================================================================
# test_layout_rules.py    Layout rule measure and the ring core's network rows
# ==========================================================================================
import pathlib
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import ring_core  # noqa: E402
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


# ---- the ring core's network rows ----------------------------------------------------------
def footer_devices(rows):
    """A footer of (instance, gate net, w, l) rows, as read_devices gives it."""
    return {"footer": {name: ("sg13_lv_nmos", ["A", gate, "VSS", "VSS"], w, l) for name, gate, w, l in rows}}


SCRATCH = [("XNF_ON_1", "VDD", 0.3, 0.5), ("XNF5_2", "D5", 0.3, 0.5), ("XNF0", "D0", 0.15, 3.835),
           ("XNF_ON_2", "VDD", 0.3, 0.5), ("XNF5_1", "D5", 0.3, 0.5), ("XNF1", "D1", 0.15, 1.1)]


def test_network_groups_copies_by_gate_net():
    groups = ring_core.network(footer_devices(SCRATCH), "footer")
    assert groups == {"ON": [(0.3, 0.5)] * 2, "5": [(0.3, 0.5)] * 2, "0": [(0.15, 3.835)], "1": [(0.15, 1.1)]}


def test_network_gate_off_the_code_lines_fails():
    with pytest.raises(SystemExit):
        ring_core.network(footer_devices([("XNF0", "CK", 0.15, 1.0)]), "footer")


def active_area(cell, x0, x1):
    """Activ area of a cell between x0 and x1."""
    window = gdstk.rectangle((x0, -10), (x1, 10))
    shapes = [p for p in cell.polygons if (p.layer, p.datatype) == ACTIV]
    return sum(p.area() for p in gdstk.boolean(shapes, window, "and"))


# six devices end on the rail and close with a second dummy; five end on the node, where the
# inverter's fingers continue the row
@pytest.mark.parametrize("rows, closed", [(SCRATCH, True), (SCRATCH[:-1], False)])
def test_row_has_dummies_equal_spacing_and_no_neck_at_a_gate(rows, closed):
    cell = gdstk.Cell("row")
    order = ["0", "ON", "5", "1"] if closed else ["0", "ON", "5"]
    row = ring_core.Row(footer_devices(rows), cell, "footer", 0.25, order, (1.95, 0.13, 2))
    gates = row.strip.gates
    network = range(1, 1 + len(rows))
    assert gates[0][1] - gates[0][0] == pytest.approx(ring_core.DUMMY_LENGTH)
    if closed:
        assert len(gates) == len(rows) + 2
        assert gates[-1][1] - gates[-1][0] == pytest.approx(ring_core.DUMMY_LENGTH)
    else:
        assert len(gates) == len(rows) + 1 + 2 and gates[-1][2] == 1.95
    # every network gate sees its neighbours' poly at one distance, the inverter's finger aside
    pitch = 2 * ring_core.NET_GAP + ring_core.CONT_SIZE
    for index in network:
        for other in (index - 1, index + 1):
            if gates[other][2] != 1.95:
                left, right = sorted((index, other))
                assert gates[right][0] - gates[left][1] == pytest.approx(pitch)
    # the active within 0.18 um of a network gate is that gate's own width, not wider
    for index in network:
        g0, g1, w = gates[index]
        x0, x1 = g0 - 0.18, g1 + 0.18
        assert active_area(cell, x0, x1) == pytest.approx((x1 - x0) * w, abs=1e-6)


def with_capacitor(rows, gate="DB0"):
    """A footer as footer_devices, with a gate capacitor XND0 whose source and drain are on A."""
    devices = footer_devices(rows)
    devices["footer"]["XND0"] = ("sg13_lv_nmos", ["A", gate, "A", "VSS"], 0.15, 0.57)
    return devices


def test_capacitor_is_a_group_of_its_own():
    groups = ring_core.network(with_capacitor(SCRATCH), "footer")
    assert groups["C0"] == [(0.15, 0.57)] and groups["0"] == [(0.15, 3.835)]


def test_capacitor_on_its_own_rows_line_fails():
    with pytest.raises(SystemExit):
        ring_core.network(with_capacitor(SCRATCH, gate="D0"), "footer")


# the capacitor changes no side: five switches and a capacitor still end on the node, six on the rail
@pytest.mark.parametrize("rows, closed", [(SCRATCH, True), (SCRATCH[:-1], False)])
def test_capacitor_has_both_regions_on_the_node(rows, closed):
    cell = gdstk.Cell("row")
    order = ["0", "C0", "ON", "5"] + (["1"] if closed else [])
    row = ring_core.Row(with_capacitor(rows), cell, "footer", 0.25, order, (1.95, 0.13, 2))
    gates, sd = row.strip.gates, row.strip.sd
    cap = 2
    assert gates[cap][1] - gates[cap][0] == pytest.approx(0.57)
    assert sd[cap] in row.node_x and sd[cap + 1] in row.node_x
    assert sd[1] not in row.node_x and sd[cap + 2] not in row.node_x
    assert (gates[-1][2] == 1.95) == (not closed)
    pitch = 2 * ring_core.NET_GAP + ring_core.CONT_SIZE
    for left in (cap - 1, cap):
        assert gates[left + 1][0] - gates[left][1] == pytest.approx(pitch)
    assert "0" in row.capacitor_heads and "C0" not in row.heads
