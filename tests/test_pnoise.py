# ==========================================================================================
# test_pnoise.py    Device groups of the phase-noise shares
# ==========================================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import pnoise  # noqa: E402


def test_devices_fall_into_their_groups_by_their_nets():
    groups = pnoise.devices([ROOT / "tests" / "cases" / "pnoise_groups.spice"])
    core = {name.split(".")[-1]: group for name, group in groups.items() if ".xcore." in name}
    assert core == {"x0": "P1, N2 and N1", "x1": "P1, N2 and N1", "x2": "P1, N2 and N1", "x3": "header",
                    "x4": "header", "x5": "footer", "x6": "NAND", "x7": "footer", "x8": "other"}
    assert groups["xdut.xbuf.xp1"] == "clkbuf"


def test_a_later_netlist_stands_in_for_an_earlier_one():
    schematic = ROOT / "tests" / "cases" / "pnoise_groups.spice"
    groups = pnoise.devices([ROOT / "analog" / "ring_core.spice", schematic])
    assert "xdut.xcore.x6" in groups and not any(".xnand." in name for name in groups)
