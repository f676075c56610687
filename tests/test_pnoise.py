# ==========================================================================================
# test_pnoise.py    Phase-noise estimate and its transient cross-check
# ==========================================================================================
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import pnoise  # noqa: E402
import trnoise  # noqa: E402

RING = ["xdut.xcore.r0", "xdut.xcore.r1", "xdut.xcore.r2", "xdut.xcore.r3", "xdut.tap"]


# ---- frozen point -------------------------------------------------------------------------

def recorded(name):
    return pnoise.read_values((CASES / name).read_text())


def test_the_running_ring_at_mid_rail_passes_the_check():
    assert pnoise.check_frozen_point(recorded("pnoise_running_op.txt"), 1.2, 31, RING) == []


def test_the_running_ring_at_the_slow_cold_corner_passes_the_check():
    # ss, 1.08 V, 0 C: 49 uA through the ring core, each A rail at 9 mV
    assert pnoise.check_frozen_point(recorded("pnoise_running_op_ss_cold.txt"), 1.08, 31, RING) == []


def test_the_stopped_ring_fails_the_check_on_every_count():
    wrong = pnoise.check_frozen_point(recorded("pnoise_stopped_op.txt"), 1.2, 31, RING)
    text = "; ".join(wrong)
    assert "ENL is 0.000 V" in text
    assert all(f"ring node {node} is at" in text for node in RING)
    assert "the header does not conduct" in text and "the footer does not conduct" in text
    assert "the ring core draws" in text


def test_one_node_off_mid_rail_fails_by_its_name():
    values = recorded("pnoise_running_op.txt")
    values["xdut.xcore.r2"] = 0.9 * 1.2
    assert pnoise.check_frozen_point(values, 1.2, 31, RING) == ["ring node xdut.xcore.r2 is at 1.080 V, outside "
                                                                "0.3-0.7 VDD"]


def test_a_wrong_code_fails_on_its_lines():
    wrong = pnoise.check_frozen_point(recorded("pnoise_running_op.txt"), 1.2, 30, RING)
    assert wrong == ["code line xdut.xcore.d0 is at 1.200 V, not low for code 30",
                     "code line xdut.xcore.db0 is at 0.000 V, not high for code 30"]


def test_a_missing_value_fails():
    values = recorded("pnoise_running_op.txt")
    del values["xdut.enl"]
    assert pnoise.check_frozen_point(values, 1.2, 31, RING) == ["no value for xdut.enl"]


def test_garbled_operating_points_fail_to_read():
    with pytest.raises(pnoise.FrozenPointError):
        pnoise.read_values("xdut.enl = 1.2e+00\nxdut.tap = half\n")
    with pytest.raises(pnoise.FrozenPointError):
        pnoise.read_values("no values here\n")


# ---- noise reading ------------------------------------------------------------------------

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_known_sources_come_back_at_their_values(tmp_path):
    holds = {"n0": 0.2, "n1": 0.3, "n2": 0.5, "n3": 0.4, "n4": 0.1}
    noise = pnoise.hold_noise(tmp_path, "known", "", holds, [1e9, 1e6], 1e5, 3e9, includes=[CASES / "pnoise_known.spice"])
    four_kt = 4 * pnoise.BOLTZMANN * 300.15
    for node, ohms in (("n0", 1e3), ("n1", 2e3), ("n2", 1e4), ("n3", 5e3), ("n4", 5e3)):
        white = sum(s for name, s in noise[node].items() if not pnoise.is_flicker(name))
        assert white == pytest.approx(four_kt / ohms, rel=1e-3), node
    flicker = {node: sum(s for name, s in found.items() if pnoise.is_flicker(name)) for node, found in noise.items()}
    assert flicker["n2"][1] == pytest.approx(1e-16 * (0.5 / 1e4) ** 2 / 1e6, rel=1e-3)
    assert flicker["n2"][0] == pytest.approx(1e-16 * (0.5 / 1e4) ** 2 / 1e9, rel=1e-3)
    assert all(not np.any(flicker[node]) for node in ("n0", "n1", "n3", "n4"))


def test_noise_sources_that_do_not_add_up_fail(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_r1 onoise_r1_thermal onoise_spectrum\n"
                    " 1e5 1e-12 1e-12 2e-12\n 1e9 1e-12 1e-12 2e-12\n")
    with pytest.raises(pnoise.SimError):
        pnoise.read_noise(path, [1e6])
    path.write_text(" frequency onoise_r1 onoise_r1_thermal onoise_spectrum\n 1e5 1e-12 1e-12\n")
    with pytest.raises(pnoise.SimError):
        pnoise.read_noise(path, [1e6])


# ---- estimate -----------------------------------------------------------------------------

def test_flicker_enters_through_the_isf_mean_and_white_through_its_rms():
    nodes = pnoise.parse_nodes("a,b,c=b,d=b,e")
    g = {"a": np.array([1.0, 3.0]), "b": np.array([2.0, -2.0]), "e": np.array([1.0, 1.0])}
    thermal, flicker = "onoise_n.xdut.xcore.x1.nsg13_lv_nmos_idid", "onoise_n.xdut.xcore.x2.nsg13_lv_pmos_flicker"
    noise = {node: {thermal: (1.0, 5.0), flicker: (0.5, 4.0)} for node in nodes}
    groups = {"xdut.xcore.x1": "P1, N2 and N1", "xdut.xcore.x2": "header"}
    level, shares, flicker_share, _ = pnoise.estimate(g, noise, nodes, groups, 1e9, 1e6)
    # a: 5 * 1 + 4 * 4; b, c, d: 4 * 1 + 0 * 4; e: 1 * 1 + 1 * 4
    assert level * 2 * (2 * np.pi * 1e6) ** 2 == pytest.approx(21 + 3 * 4 + 5)
    assert flicker_share == pytest.approx((16 + 4) / 38)
    assert shares["header"] == pytest.approx(20 / 38) and shares["P1, N2 and N1"] == pytest.approx(18 / 38)


def test_node_lists_that_do_not_name_the_ring_fail():
    for text in ("a,b,c=b,d=b", "a,b,c=b,d=b,d", "a,b,c=x,d=b,e", "a,b,c=d,d=b,e"):
        with pytest.raises(ValueError):
            pnoise.parse_nodes(text)


# ---- device groups ------------------------------------------------------------------------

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


# ---- transient-noise analysis -------------------------------------------------------------

def test_white_frequency_noise_comes_back_as_period_jitter_and_its_phase_noise():
    f0, sigma = 600e6, 1e-12
    periods = 1 / f0 + np.random.default_rng(7).normal(0, sigma, 40000)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    _, rms, c2c, accumulated, x = trnoise.jitter(edges, 20)
    assert rms == pytest.approx(sigma, rel=0.02) and c2c == pytest.approx(np.sqrt(2) * sigma, rel=0.02)
    assert np.polyfit(np.arange(1, 21), accumulated, 1)[0] == pytest.approx(sigma ** 2, rel=0.05)
    f, level = trnoise.phase_spectrum(x, f0, 1024)
    white, _ = trnoise.power_law(f, level, 2e6, 20e6, 1e6, 2.0)
    assert 10 * np.log10(white) == pytest.approx(10 * np.log10(f0 ** 3 * sigma ** 2 / 1e12), abs=0.3)
    _, slope = trnoise.power_law(f, level, 2e6, 20e6, 1e6)
    assert slope == pytest.approx(2.0, abs=0.1)


def test_synthesised_flicker_current_has_its_level_and_slope():
    step, count = 1e-9, 1 << 16
    wave = trnoise.flicker_wave(np.random.default_rng(3), 4e-22, 1.1, 1e6, step, count)
    f = np.fft.rfftfreq(count, step)[1:]
    measured = (2 * step / count * np.abs(np.fft.rfft(wave)) ** 2)[1:]
    level, slope = trnoise.power_law(f, measured, 1e5, 1e7, 1e6)
    assert slope == pytest.approx(1.1, abs=0.05)
    assert level == pytest.approx(4e-22, rel=0.15)


def test_a_pnoise_log_without_its_figures_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.2\n")
    (tmp_path / "command.log").write_text("pn_1mhz_dbc = -98.73\nf_mhz = 596.144\n")
    with pytest.raises(pnoise.SimError, match="flicker_share"):
        trnoise.run_settings(tmp_path)
    figures = "pn_1mhz_dbc = -98.73\nf_mhz = 596.144\nflicker share at the offset: 19.44 %\n"
    isf = "".join(f"node {node} (ISF of {node}): g_rms 1.1e+13 rad/C, g_dc {k + 1}e+12 rad/C, noise ...\n"
                  for k, node in enumerate(RING))
    (tmp_path / "command.log").write_text(figures + isf[:isf.rindex("node")])
    with pytest.raises(pnoise.SimError, match="4 ring nodes"):
        trnoise.run_settings(tmp_path)
    (tmp_path / "command.log").write_text(figures + isf)
    assert trnoise.run_settings(tmp_path) == (1.2, 27.0, {"pn": -98.73, "f_mhz": 596.144, "flicker_share": 19.44,
                                                          "g_dc": {node: (k + 1) * 1e12 for k, node in enumerate(RING)}})


def test_the_up_conversion_of_known_slow_currents_comes_back():
    step, f0 = 1e-9, 600e6
    rng = np.random.default_rng(5)
    waves = [trnoise.flicker_wave(rng, 5e-23, 1.0, 1e6, step, 4096) for _ in range(3)]
    gains = np.array([1.5e12, 2.5e12, -0.5e12])
    grid = np.arange(4096) * step
    edges = np.arange(2000) / f0 + 2e-9
    charges = [np.interp(edges, grid, np.concatenate([[0.0], np.cumsum((w[1:] + w[:-1]) / 2) * step])) for w in waves]
    edges = edges - sum(g * q for g, q in zip(gains, charges)) / (2 * np.pi * f0) + rng.normal(0, 20e-15, len(edges))
    found, residual = trnoise.upconversion(edges, waves, step)
    assert found == pytest.approx(gains, rel=0.02)
    assert residual == pytest.approx(20e-15, rel=0.1)
