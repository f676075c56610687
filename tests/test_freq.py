# ==========================================================================================
# test_freq.py    scripts/freq.py on waves of known period
# ==========================================================================================
"""scripts/freq.py on wave files of known period (written by tests/make_cases.py into tests/cases/)."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import freq  # noqa: E402
from make_cases import ramps  # noqa: E402

CASES = ROOT / "tests" / "cases"
NAMES = ["tap", "clk_out", "codemon"]
VDD = 1.2


def waves(name):
    return freq.read_wrdata(CASES / name, NAMES)


def ring(name, t_from=5e-9, t_to=115e-9):
    w = waves(name)
    f_tap, _ = freq.frequency(freq.rising_edges(*w["tap"], VDD), t_from, t_to)
    f_out, _ = freq.frequency(freq.rising_edges(*w["clk_out"], VDD), t_from, t_to)
    return f_tap, f_out


@pytest.mark.parametrize("name, f_ring, tol", [
    ("clean_500mhz.txt.gz", 500e6, 1e-5),
    ("slow_300mhz.txt.gz", 300e6, 1e-5),
    ("noisy_480mhz.txt.gz", 480e6, 2e-4),
    ("jitter_250mhz.txt.gz", 250e6, 1e-3),
])
def test_known_period(name, f_ring, tol):
    f_tap, f_out = ring(name)
    assert f_tap == pytest.approx(f_ring, rel=tol)
    assert 2 * f_out == pytest.approx(f_ring, rel=tol)
    freq.agree(f_tap, f_out)


def test_noise_adds_no_edges():
    w = waves("noisy_480mhz.txt.gz")
    edges = freq.rising_edges(*w["tap"], VDD)
    assert len(edges) == pytest.approx(120e-9 * 480e6, abs=1)
    assert np.diff(edges).min() > 0.9 / 480e6


def test_ends_reads_code_from_pins():
    figures = freq.ends(waves("ends_400_600mhz.txt.gz"), VDD, settle=5e-9)
    assert figures["f_code0_mhz"] == pytest.approx(400, rel=1e-5)
    assert figures["f_code63_mhz"] == pytest.approx(600, rel=1e-5)
    assert figures["f_out63_mhz"] == pytest.approx(300, rel=1e-5)


def test_ends_takes_the_carries_from_the_ring_clocked_schedule():
    figures = freq.ends(waves("ends_carries.txt.gz"), VDD, settle_periods=1)
    assert figures["f_code0_mhz"] == pytest.approx(300, rel=1e-4)
    assert figures["f_code63_mhz"] == pytest.approx(800, rel=1e-4)
    assert figures["f_out63_mhz"] == pytest.approx(400, rel=1e-4)
    assert figures["step_15_16_pct"] == pytest.approx(2.5, rel=1e-2)
    assert figures["step_31_32_pct"] == pytest.approx(2.0, rel=1e-2)
    assert figures["carry_step_pct"] == figures["step_31_32_pct"]


def test_a_window_of_two_ring_periods_is_too_short():
    with pytest.raises(freq.FreqError, match="settled rising edges of TAP"):
        freq.ends(waves("ends_carries.txt.gz"), VDD, settle_periods=3)


def test_too_few_edges_is_an_error_not_a_number():
    with pytest.raises(freq.FreqError, match="rising edges"):
        ring("few_edges.txt.gz")


def test_dropped_divider_edge_voids_the_run():
    with pytest.raises(freq.FreqError, match="drops or adds edges"):
        freq.ends(waves("dropped_edge.txt.gz"), VDD, settle=5e-9)


def test_startup_of_a_clean_clock_has_no_error():
    w = waves("clean_500mhz.txt.gz")
    with pytest.raises(freq.FreqError, match="at least 200 ns"):
        freq.startup(w, VDD, t0=0.0)
    figures = freq.startup(w, VDD, t0=0.0, least_ns=100)
    assert figures["max_err_pct"] < 0.01
    assert figures["f_mhz"] == pytest.approx(500, rel=1e-5)


def test_command_line_fails_with_a_message():
    done = subprocess.run([sys.executable, ROOT / "scripts" / "freq.py", "ends", str(CASES / "few_edges.txt.gz"),
                           "--names", ",".join(NAMES), "--vdd", "1.2"], capture_output=True, text=True)
    assert done.returncode == 1
    assert "freq.py:" in done.stderr and " = " not in done.stdout


def test_command_line_prints_figures():
    done = subprocess.run([sys.executable, ROOT / "scripts" / "freq.py", "ends", str(CASES / "ends_400_600mhz.txt.gz"),
                           "--names", ",".join(NAMES), "--vdd", "1.2"], capture_output=True, text=True, check=True)
    assert "f_code0_mhz = 400" in done.stdout


# ---- enstop: pulses around EN edges --------------------------------------------------------

def trapezoid(levels, t_end, edge=20e-12, step=2e-12):
    """A wave from [(time, volts)] steps, each step a linear edge of `edge` seconds."""
    t = np.arange(0.0, t_end, step)
    v = np.full_like(t, levels[0][1])
    for (t0, v0), (t1, v1) in zip(levels, levels[1:]):
        v = np.where(t >= t1, v1, v)
        ramp = (t >= t1) & (t < t1 + edge)
        v[ramp] = v0 + (v1 - v0) * (t[ramp] - t1) / edge
    return t, v


def clock_with_stops(period, t_end, stops, cut=None):
    """A CLK_OUT that runs at `period`, silent over each (from, to) in stops; cut = (start, width) adds a pulse."""
    levels, t = [(0.0, 0.0)], 1e-9
    while t < t_end - period:
        if not any(a <= t < b for a, b in stops):
            levels += [(t, VDD), (t + period / 2, 0.0)]
        t += period
    if cut:
        levels += [(cut[0], VDD), (cut[0] + cut[1], 0.0)]
        levels.sort()
    return trapezoid(levels, t_end)


def enstop_waves(clk, en_steps, t_end):
    t, v = clk
    t_en, en = trapezoid(en_steps, t_end)
    return {"clk_out": (t, v), "ckdiv": (t, v), "en": (t_en, en)}


EN_STEPS = [(0.0, VDD), (20e-9, 0.0), (30e-9, VDD), (50e-9, 0.0), (60e-9, VDD)]
STOPS = [(22e-9, 32e-9), (52e-9, 62e-9)]


def test_enstop_whole_pulses_give_half_a_period():
    waves = enstop_waves(clock_with_stops(2e-9, 80e-9, STOPS), EN_STEPS, 80e-9)
    assert freq.enstop(waves, VDD, en_falls=2, stops=2)["min_pulse_pct"] == pytest.approx(50, abs=0.5)


def test_enstop_finds_a_cut_pulse():
    waves = enstop_waves(clock_with_stops(2e-9, 80e-9, STOPS, cut=(40.4e-9, 0.3e-9)), EN_STEPS, 80e-9)
    assert freq.enstop(waves, VDD, en_falls=2, stops=2)["min_pulse_pct"] == pytest.approx(15, abs=0.5)


def test_runt_below_mid_rail_is_a_pulse_of_zero():
    t, v = trapezoid([(0.0, 0.0), (1e-9, VDD), (2e-9, 0.0), (3e-9, 0.45 * VDD), (3.1e-9, 0.0),
                      (4e-9, VDD), (5e-9, 0.0)], 6e-9)
    widths = [width for width, start, level in freq.pulse_widths(t, v, VDD)]
    assert min(widths) == 0.0
    assert max(widths) == pytest.approx(2e-9, rel=1e-3)


def test_enstop_dead_clock_after_en_rose_gives_zero():
    waves = enstop_waves(clock_with_stops(2e-9, 80e-9, [(22e-9, 32e-9), (52e-9, 80e-9)]), EN_STEPS, 80e-9)
    assert freq.enstop(waves, VDD, en_falls=2, stops=2)["min_pulse_pct"] == 0.0


def test_enstop_wrong_en_edges_is_an_error():
    waves = enstop_waves(clock_with_stops(2e-9, 80e-9, STOPS), EN_STEPS, 80e-9)
    with pytest.raises(freq.FreqError, match="EN fell"):
        freq.enstop(waves, VDD, en_falls=8, stops=2)


# ---- sweep: carries, the period fit and the spread of each code's window -------------------------------------
# The waves are built here from known ring periods. As in the sweep bench, each code holds four TAP periods and the
# code changes 150 ps after the TAP edge that starts them; CLK_OUT toggles 200 ps after every TAP rise. With
# settle 0 and one settling period (the bench's post line) each code's window measures its last two periods.

STEP = 5e-12


def model_periods(a=0.3e-9, b=40e-9, k=25.3):
    """Ring periods of codes 0..63 from T = a + b / (K + code)."""
    return a + b / (k + np.arange(64))


def sweep_waves(periods, stretch=None, out_delay=200e-12):
    """Sweep-bench waves: code c runs four TAP periods of periods[c]; stretch = {code: x} makes the last period
    of code c longer by the share x than the one before it (their mean stays periods[c])."""
    stretch = stretch or {}
    rises, changes, now = [], [], 1e-9
    for code, period in enumerate(periods):
        changes.append((now + 150e-12 if rises else 0.0, code))
        x = stretch.get(code, 0.0)
        for length in (period, period, period * (1 - x / 2), period * (1 + x / 2)):
            rises.append(now)
            now += length
    rises += [now, now + periods[-1]]  # the run stops one period into the next count, as the bench's does
    now += periods[-1]
    falls = [r + (s - r) / 2 for r, s in zip(rises, rises[1:])]
    t = np.arange(0, now + 2e-9, STEP)
    tap = ramps(t, rises[:-1] + falls)
    out = ramps(t, [r + out_delay for r in rises[:-1]])
    code = np.zeros(len(t))
    for start, value in changes:
        code[t >= start] = value
    return {"tap": (t, tap), "clk_out": (t, out), "codemon": (t, code)}


def run_sweep(periods, stretch=None):
    return freq.sweep(sweep_waves(periods, stretch), VDD, settle=0.0, settle_periods=1)


def test_fit_gives_back_k_and_f_of_known_periods():
    periods = model_periods()
    a, b, k, err = freq.fit_periods(periods)
    assert k == pytest.approx(25.3, abs=0.026)
    assert a == pytest.approx(0.3e-9, rel=1e-3)
    assert b == pytest.approx(40e-9, rel=1e-3)
    assert err < 1e-5


def test_fit_of_periods_of_another_form_is_an_error():
    with pytest.raises(freq.FreqError, match="grid's edge"):
        freq.fit_periods(1e-9 * (1 + 0.01 * np.arange(64)))
    with pytest.raises(freq.FreqError, match="not positive"):
        freq.fit_periods(np.r_[model_periods()[:63], -1e-9])


def test_sweep_prints_fit_carries_and_spread_of_known_waves():
    periods = model_periods()
    f = 1 / periods
    figures = run_sweep(periods)
    assert figures["fit_k"] == pytest.approx(25.3, abs=0.026)
    assert figures["fit_f_pct"] == pytest.approx(0.3e-9 / periods[63] * 100, rel=1e-3)
    for low, high in freq.CARRIES:
        assert figures[f"step_{low}_{high}_pct"] == pytest.approx((f[high] - f[low]) / f[low] * 100, rel=1e-4)
    assert figures["min_carry_pct"] == pytest.approx((f[56] - f[55]) / f[55] * 100, rel=1e-4)
    assert figures["settle_spread_pct"] < 1e-3


@pytest.mark.parametrize("first, second", [(7, 39), (39, 7)])
def test_min_carry_is_the_smaller_carry_in_either_order(first, second):
    """Two carries made negative, by unequal amounts, each in turn the worse."""
    periods = model_periods()
    periods[first + 1] = periods[first] * 1.010   # the carry first -> first + 1 about -1.0 %
    periods[second + 1] = periods[second] * 1.003  # and second -> second + 1 about -0.3 %
    figures = run_sweep(periods)
    worse = (1 / 1.010 - 1) * 100
    assert figures[f"step_{first}_{first + 1}_pct"] == pytest.approx(worse, rel=1e-3)
    assert figures[f"step_{second}_{second + 1}_pct"] == pytest.approx((1 / 1.003 - 1) * 100, rel=1e-3)
    assert figures["min_carry_pct"] == pytest.approx(worse, rel=1e-3)
    assert figures["min_step_pct"] == figures["min_carry_pct"]


@pytest.mark.parametrize("first, second", [(5, 50), (50, 5)])
def test_settle_spread_is_the_wider_window_in_either_order(first, second):
    """Two codes whose measured periods spread by 0.40 % and 0.15 %, each in turn the wider."""
    figures = run_sweep(model_periods(), stretch={first: 0.004, second: 0.0015})
    assert figures["settle_spread_pct"] == pytest.approx(0.40, rel=1e-3)
    assert figures["settle_spread_code"] == first


def test_sweep_with_a_code_missing_is_an_error():
    waves = sweep_waves(model_periods())
    t, code = waves["codemon"]
    waves["codemon"] = (t, np.where(code == 40, -1, code))
    with pytest.raises(freq.FreqError, match="no settled stretch at codes \\[40\\]"):
        freq.sweep(waves, VDD, settle=0.0, settle_periods=1)


def test_garbled_wave_file_is_an_error():
    with pytest.raises(freq.FreqError, match="cannot read wave file"):
        freq.read_wrdata(CASES / "garbled_sweep.txt", NAMES)
    done = subprocess.run([sys.executable, ROOT / "scripts" / "freq.py", "sweep", str(CASES / "garbled_sweep.txt"),
                           "--names", ",".join(NAMES), "--vdd", "1.2"], capture_output=True, text=True)
    assert done.returncode == 1 and " = " not in done.stdout


# ---- the divider check --------------------------------------------------------------------------------------
# Edge times built here: TAP rises every `period` with `jitter` rms on each edge; CLK_OUT rises `delay` after
# every other TAP rise, with jitter of its own.

def divided(delay, period=2e-9, count=200, jitter=5e-12, seed=1, drop=None, add=None):
    rng = np.random.default_rng(seed)
    tap = 1e-9 + period * np.arange(count) + rng.normal(0, jitter, count)
    out = tap[: count - 2: 2] + delay + rng.normal(0, jitter, len(tap[: count - 2: 2]))
    if drop is not None:   # the divider skips one TAP edge: every CLK_OUT edge from `drop` on comes one later
        out = np.r_[out[:drop], tap[2 * drop + 1: count - 2: 2] + delay]
    if add is not None:    # the divider toggles once more: CLK_OUT edges from `add` on come one TAP edge early
        out = np.r_[out[:add], tap[2 * add - 1: count - 2: 2] + delay]
    return tap, out


def bins_not_two(tap, out):
    """Whether some CLK_OUT period holds other than two TAP edges: what binning TAP edges between CLK_OUT edges sees."""
    return bool(np.any(np.histogram(tap, bins=out)[0] != 2))


@pytest.mark.parametrize("share", [0.0, 1.0, 2.0 - 1e-3])
def test_divider_with_clk_out_on_a_tap_edge_passes(share):
    """A delay within jitter of a TAP edge, where binning TAP edges between CLK_OUT edges finds 1 or 3."""
    tap, out = divided(delay=share * 2e-9)
    assert bins_not_two(tap, out)
    freq.divides_by_two(tap, out, 0.0)


@pytest.mark.parametrize("share", [0.1, 0.5, 0.9, 1.5])
def test_divider_passes_at_any_delay(share):
    tap, out = divided(delay=share * 2e-9)
    freq.divides_by_two(tap, out, 0.0)


def test_divider_passes_across_a_code_change():
    """TAP from 3.4 ns to 1.16 ns periods at one edge, CLK_OUT 0.9 ns after its TAP edge."""
    tap = 1e-9 + np.r_[3.4e-9 * np.arange(40), 3.4e-9 * 40 + 1.16e-9 * np.arange(60)]
    freq.divides_by_two(tap, tap[:98:2] + 0.9e-9, 0.0)


@pytest.mark.parametrize("share", [0.0, 0.3, 1.0])
@pytest.mark.parametrize("fault", ["drop", "add"])
def test_divider_dropping_or_adding_an_edge_fails(share, fault):
    tap, out = divided(delay=share * 2e-9, **{fault: 40})
    with pytest.raises(freq.FreqError, match="drops or adds edges"):
        freq.divides_by_two(tap, out, 0.0)


def test_divider_that_stops_fails():
    tap, out = divided(delay=0.5e-9)
    with pytest.raises(freq.FreqError, match="drops or adds edges"):
        freq.divides_by_two(tap, out[:60], 0.0)


def test_divider_wave_with_clk_out_late_passes():
    """Whole waves: CLK_OUT toggles one code-0 TAP period after each TAP rise, 2.5 TAP periods at code 63."""
    periods = model_periods()
    figures = freq.sweep(sweep_waves(periods, out_delay=periods[0]), VDD, settle=0.0, settle_periods=1)
    assert figures["fit_k"] == pytest.approx(25.3, abs=0.026)

CARRIES = ["step_7_8_pct", "step_15_16_pct", "step_23_24_pct", "step_31_32_pct", "step_39_40_pct", "step_47_48_pct",
           "step_55_56_pct"]


@pytest.mark.parametrize("name, steps, smallest", [
    ("carries_min_23.txt.gz", (0.8, 1.5, 0.3, 2.0, 1.2, 0.6, 0.9), 0.3),
    ("carries_min_55.txt.gz", (0.9, 0.6, 1.2, 2.0, 0.7, 1.5, -0.2), -0.2),
])
def test_carries_of_the_held_schedule(name, steps, smallest):
    figures = freq.carries(waves(name), VDD, settle_periods=5)
    for key, step in zip(CARRIES, steps):
        assert figures[key] == pytest.approx(step, abs=2e-3)
    assert figures["min_carry_pct"] == pytest.approx(smallest, abs=2e-3)
    assert figures["max_spread_pct"] < 0.01


def test_carries_window_that_holds_the_settling_shows_its_spread():
    figures = freq.carries(waves("carries_min_23.txt.gz"), VDD, settle_periods=3)
    assert figures["max_spread_pct"] == pytest.approx(1.0, abs=0.01)


def test_carries_needs_ten_settled_periods_a_code():
    with pytest.raises(freq.FreqError, match="at least 10 are needed"):
        freq.carries(waves("carries_min_23.txt.gz"), VDD, settle_periods=6)


def test_carries_without_every_code_is_an_error():
    with pytest.raises(freq.FreqError, match="no settled stretch at code 7"):
        freq.carries(waves("ends_carries.txt.gz"), VDD, settle_periods=1)


def test_carries_command_prints_the_figures(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "freq.py"), "carries", str(CASES / "carries_min_55.txt.gz"),
                          "--names", "tap,clk_out,codemon", "--vdd", "1.2", "--settle", "0", "--settle-periods", "5"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["min_carry_pct"]) == pytest.approx(-0.2, abs=2e-3)
    assert float(printed["step_47_48_pct"]) == pytest.approx(1.5, abs=2e-3)


def test_carries_of_chosen_pairs_leave_the_others_out():
    # carries_min_55 has its smallest carry at 55->56 (-0.2 %); without it the smallest of these is 39->40 (0.7 %)
    figures = freq.carries(waves("carries_min_55.txt.gz"), VDD, settle_periods=5, pairs=((7, 8), (39, 40), (47, 48)))
    assert figures["min_carry_pct"] == pytest.approx(0.7, abs=2e-3)
    assert "step_55_56_pct" not in figures


def test_carries_command_takes_its_pairs(tmp_path):
    base = [sys.executable, str(ROOT / "scripts" / "freq.py"), "carries", str(CASES / "carries_min_23.txt.gz"),
            "--names", "tap,clk_out,codemon", "--vdd", "1.2", "--settle", "0", "--settle-periods", "5"]
    run = subprocess.run(base + ["--pairs", "7-8,15-16,31-32"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["min_carry_pct"]) == pytest.approx(0.8, abs=2e-3)
    assert "step_23_24_pct" not in printed
    for garbled in ("7-8,15", "7:8", "a-b"):
        run = subprocess.run(base + ["--pairs", garbled], capture_output=True, text=True)
        assert run.returncode != 0


def test_carries_of_the_ring_core_alone_need_no_clk_out():
    """A bench of the ring core alone writes no CLK_OUT: the same carries come from TAP and the code monitor."""
    full = waves("carries_min_55.txt.gz")
    core = {name: wave for name, wave in full.items() if name != "clk_out"}
    assert freq.carries(core, VDD, settle_periods=5) == pytest.approx(freq.carries(full, VDD, settle_periods=5))
    found = freq.code_frequencies(core, VDD, settle_periods=5)
    assert all(f_out is None for _, f_out, _ in found.values())


# ---- code steps ---------------------------------------------------------------------------------------------
# Waves of the codestep bench built from TAP periods: each code is held from its change to the next one, its TAP
# rises go on at its steady period after a list of first periods of its own, and the period that spans a change
# belongs to the code before it. CLK_OUT toggles 200 ps after every TAP rise. The run starts with EN low.

def codestep_waves(holds, start=1e-9, out_delay=200e-12):
    """holds: [(code, length, steady period, [first periods after the change])]."""
    changes, rises, now = [], [], start + 0.2e-9
    t_change = start
    for code, length, period, first in holds:
        changes.append((t_change, code))
        end, k = t_change + length, 0
        while now < end:
            rises.append(now)
            now += first[k] if k < len(first) else period
            k += 1
        t_change = end
    falls = [r + (s - r) / 2 for r, s in zip(rises, rises[1:])]
    t = np.arange(0, t_change + 1e-9, STEP)
    code = np.full(len(t), -1.0)
    for when, value in changes:
        code[t >= when] = value
    code[t > t_change] = changes[-1][1]
    return {"tap": (t, ramps(t, rises[:-1] + falls)),
            "clk_out": (t, ramps(t, [r + out_delay for r in rises[:-1]])),
            "codemon": (t, code)}


def changes(waves):
    """The times of the code changes, as the script reads them from the monitor's samples."""
    return [start for _, start, _ in freq.segments(*waves["codemon"])[1:]]


def test_codestep_of_clean_changes_has_no_overshoot():
    """Each code at its steady period from the first rise after the change: no excursion, and settled from that
    rise, whose distance after the change is known."""
    waves = codestep_waves([(15, 32e-9, 2.00e-9, []), (16, 30.37e-9, 1.90e-9, []), (15, 30.37e-9, 2.00e-9, [])])
    figures = freq.codestep(waves, VDD)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.02)
    tap = freq.rising_edges(*waves["tap"], VDD)
    waits = [tap[tap > when][0] - when for when in changes(waves)]
    assert figures["settle_ns"] == pytest.approx(max(waits) * 1e9, abs=0.002)


@pytest.mark.parametrize("first, second", [(0.030e-9, 0.012e-9), (0.012e-9, 0.030e-9)])
def test_codestep_overshoot_is_a_share_of_the_shorter_period_in_either_order(first, second):
    """Two changes of 2.0 <-> 1.9 ns, each with one period that strays outside the interval (30 and 12 ps, each in
    turn the larger): the figure is the larger excursion over the shorter period, 1.9 ns."""
    waves = codestep_waves([(15, 32e-9, 2.00e-9, []),
                            (16, 30.37e-9, 1.90e-9, [2.00e-9 + first]),
                            (15, 30.37e-9, 2.00e-9, [1.90e-9 - second])])
    figures = freq.codestep(waves, VDD)
    assert figures["overshoot_pct"] == pytest.approx(max(first, second) / 1.9e-9 * 100, rel=2e-3)


def test_codestep_settles_against_the_long_hold():
    """After 15->16 the periods approach 1.9 ns as 1.9 x (1 + 0.4 %, 0.2 %, 0.08 %, 0.05 %): the last one outside
    0.1 % of the held period is the second, so the code is settled from the start of the third."""
    first = [1.9e-9 * (1 + x) for x in (0.004, 0.002, 0.0008, 0.0005)]
    waves = codestep_waves([(15, 32e-9, 2.00e-9, []), (16, 30.37e-9, 1.90e-9, first),
                            (15, 30.37e-9, 2.00e-9, [])])
    tap, when = freq.rising_edges(*waves["tap"], VDD), changes(waves)[0]
    after = tap[tap > when]
    assert freq.codestep(waves, VDD)["settle_ns"] == pytest.approx((after[2] - when) * 1e9, abs=0.002)


def test_codestep_takes_each_period_from_the_end_of_its_hold():
    """The new code runs 0.3 % slow for its first 12 ns and then at 1.9 ns: the period is the held one, so a
    period of 1.9 x 1.003 ns counts as unsettled and as no overshoot, while the last two periods of a 12 ns
    window would have taken 1.9 x 1.003 ns as the new period."""
    first = [1.9e-9 * 1.003] * 6
    waves = codestep_waves([(15, 32e-9, 2.00e-9, []), (16, 30.37e-9, 1.90e-9, first),
                            (15, 30.37e-9, 2.00e-9, [])])
    figures = freq.codestep(waves, VDD)
    tap, when = freq.rising_edges(*waves["tap"], VDD), changes(waves)[0]
    after = tap[tap > when]
    assert figures["settle_ns"] == pytest.approx((after[6] - when) * 1e9, abs=0.002)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.02)


def test_codestep_hold_shorter_than_30_ns_is_an_error():
    waves = codestep_waves([(15, 32e-9, 2.00e-9, []), (16, 25e-9, 1.90e-9, []), (15, 30.37e-9, 2.00e-9, [])])
    with pytest.raises(freq.FreqError, match="every code must be held at least 30 ns"):
        freq.codestep(waves, VDD)


def test_codestep_change_that_keeps_the_period_is_an_error():
    waves = codestep_waves([(15, 32e-9, 2.00e-9, []), (16, 30.37e-9, 2.00e-9, [])])
    with pytest.raises(freq.FreqError, match="no interval to judge it against"):
        freq.codestep(waves, VDD)
