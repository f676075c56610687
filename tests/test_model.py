# ==========================================================================================
# test_model.py    The real-number model against its equations
# ==========================================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model/silringclockgen_model.sv"
BENCH = ROOT / "tests/cases/model_tb.sv"
UNIFORM = ROOT / "tests/cases/model_uniform.tbl"
SKEWED = ROOT / "tests/cases/model_skewed.tbl"
FIXED = ("en_enl_rise", "q_enl_fall", "ck_q_rise", "ck_q_fall",
         "q_out_rise", "q_out_fall", "q_div_rise", "q_div_fall")
EXACT = 1e-5  # ns: the model's edges are sums of the table's delays, printed to 1 fs

pytestmark = pytest.mark.skipif(not shutil.which("iverilog"), reason="needs Icarus Verilog")


# ---- table and equations -----------------------------------------------------------------
def read_table(path):
    """({code: (rise[5], fall[5], enl_nand_fall, start_excess, (tap_ck_rise, tap_ck_fall))}, {fixed name: ns}),
    positions n, 1, 2, 3, 4."""
    rows, fixed = {}, {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "fixed":
            fixed = dict(zip(FIXED, map(float, words[1:])))
        else:
            v = list(map(float, words[1:]))
            rows[int(words[0])] = (v[0:10:2], v[1:10:2], v[10], v[13], (v[11], v[12]))
    return rows, fixed


def ring_period(rows, code):
    rise, fall, _, _, _ = rows[code]
    return sum(rise) + sum(fall)


def first_cycle(rows, code):
    """The nine settled arcs from R0's fall to the tap's first rise."""
    rise, fall, _, _, _ = rows[code]
    return rise[1] + fall[2] + rise[3] + fall[4] + rise[0] + fall[1] + rise[2] + fall[3] + rise[4]


def predict(table, t_en, code_at, t_end):
    """Edges of CLK_OUT and CKDIV after EN rises at t_en on a stopped ring, and the ring's CK edges.

    ENL rises after its latch delay and releases the NAND; each ring node then switches after the delay of its
    position and direction at the code present when its input switched, and up to the tap's first rise that delay
    is stretched by (first cycle + start excess) / first cycle. CK follows the tap, Q toggles on each CK rise, the
    outputs follow Q."""
    rows, fixed = table
    t = t_en + fixed["en_enl_rise"]
    t += rows[code_at(t)][2]                      # R0 falls: the NAND's release
    position, level, starting = 0, 0, True
    ck = []
    while t < t_end:
        position, level = (position + 1) % 5, 1 - level
        code = code_at(t)
        rise, fall, _, excess, _ = rows[code]
        delay = rise[position] if level else fall[position]
        if starting:
            delay *= (first_cycle(rows, code) + excess) / first_cycle(rows, code)
        t += delay
        if position == 4 and level:
            starting = False
        if position == 4:
            buffer = rows[code_at(t)][4]          # the clock buffer takes the code at the tap's edge
            ck.append((t + (buffer[0] if level else buffer[1]), level))
    q = []
    for n, t_ck in enumerate(t for t, level in ck if level):
        q.append((t_ck + (fixed["ck_q_fall"] if n % 2 else fixed["ck_q_rise"]), 0 if n % 2 else 1))
    out = {"CLK_OUT": [(t + fixed["q_out_rise" if lv else "q_out_fall"], lv) for t, lv in q],
           "CKDIV": [(t + fixed["q_div_rise" if lv else "q_div_fall"], lv) for t, lv in q]}
    return out, ck, q


# ---- runs --------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def build(tmp_path_factory):
    """Compiles the bench once for each table; returns run(table, **plusargs) -> (returncode, text)."""
    folder = tmp_path_factory.mktemp("model")
    images = {}

    def run(table, **plusargs):
        table = Path(table)
        if table not in images:
            image = folder / f"model_tb_{len(images)}.vvp"
            subprocess.run(["iverilog", "-g2012", "-Wall", f'-DMODEL_TABLE="{table}"', "-o", str(image),
                            str(BENCH), str(MODEL)], check=True, capture_output=True, text=True, timeout=120)
            images[table] = image
        args = [f"+{k}={v}" for k, v in plusargs.items()]
        ran = subprocess.run(["vvp", "-n", str(images[table])] + args, capture_output=True, text=True,
                             timeout=120, cwd=ROOT)
        return ran.returncode, ran.stdout + ran.stderr

    return run


def edges(text, name):
    """[(time, level)] of one output, without the settling of its initial value at time zero."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and float(words[2]) > 0.0:
            found.append((float(words[2]), 1 if words[1] == "rise" else 0))
    return found


def assert_edges(got, want):
    assert len(got) == len(want), f"{len(got)} edges, {len(want)} expected: {got[:4]} against {want[:4]}"
    for (t, level), (t_want, level_want) in zip(got, want):
        assert level == level_want and abs(t - t_want) < EXACT, f"edge {level} at {t}, expected {level_want} at {t_want}"


# ---- period ------------------------------------------------------------------------------
@pytest.mark.parametrize("code", [0, 63])
def test_uniform_table_gives_500_mhz(build, code):
    """Every delay 0.1 ns: the ring period is 1 ns and CLK_OUT and CKDIV run at 500 MHz at every code."""
    rc, text = build(UNIFORM, code=code, stop=60)
    assert rc == 0, text
    for name in ("CLK_OUT", "CKDIV"):
        rises = [t for t, level in edges(text, name) if level]
        assert len(rises) > 20
        periods = [b - a for a, b in zip(rises, rises[1:])]
        assert max(abs(p - 2.0) for p in periods) < EXACT, periods


@pytest.mark.parametrize("code", [0, 31, 63])
def test_period_is_the_sum_of_the_ten_delays(build, code):
    """CLK_OUT's period is twice the sum of the five positions' rise and fall delays at the code."""
    table = read_table(SKEWED)
    rc, text = build(SKEWED, code=code, stop=120)
    assert rc == 0, text
    rises = [t for t, level in edges(text, "CLK_OUT") if level]
    periods = [b - a for a, b in zip(rises, rises[1:])]
    assert len(periods) > 10
    assert max(abs(p - 2 * ring_period(table[0], code)) for p in periods) < EXACT


# ---- first edge --------------------------------------------------------------------------
@pytest.mark.parametrize("table_path", [UNIFORM, SKEWED])
@pytest.mark.parametrize("code", [0, 40, 63])
def test_first_edge_after_en(build, table_path, code):
    """EN to ENL, the NAND's release, the four stages to the tap's fall, a half period to its rise, CK, Q and the
    driver: the first edges, and every edge after them, fall where the table puts them."""
    table = read_table(table_path)
    rows, fixed = table
    rc, text = build(table_path, code=code, en_rise=10.0, stop=100)
    assert rc == 0, text
    rise, fall, release, excess, buffer = rows[code]
    first_q = (10.0 + fixed["en_enl_rise"] + release + rise[1] + fall[2] + rise[3] + fall[4]
               + rise[0] + fall[1] + rise[2] + fall[3] + rise[4] + excess + buffer[0] + fixed["ck_q_rise"])
    got = edges(text, "CLK_OUT")
    assert abs(got[0][0] - (first_q + fixed["q_out_rise"])) < EXACT and got[0][1] == 1
    got_div = edges(text, "CKDIV")
    assert abs(got_div[0][0] - (first_q + fixed["q_div_rise"])) < EXACT and got_div[0][1] == 1
    out, _, _ = predict(table, 10.0, lambda t: code, 100.0)
    for name in ("CLK_OUT", "CKDIV"):
        assert_edges(edges(text, name), [e for e in out[name] if e[0] < 100.0])


# ---- stop --------------------------------------------------------------------------------
def level_at(wave, t, initial):
    level = initial
    for when, value in wave:
        if when > t:
            break
        level = value
    return level


def last_fall(table, t_fall, ck, q):
    """Time of Q's last fall when EN falls at t_fall.

    The latch passes EN only while Q is low and CK high. With Q high, ENL falls after Q's coming fall. With the
    latch open, ENL falls after the latch's delay unless CK falls first, and no pulse follows. With CK low, or
    CK falling before ENL could, the latch stays closed through one more Q-high pulse."""
    _, fixed = table
    ck_fall_after = [t for t, level in ck if level == 0 and t > t_fall]
    open_latch = not level_at(q, t_fall, 0) and level_at(ck, t_fall, 1)
    if open_latch and t_fall + fixed["q_enl_fall"] < ck_fall_after[0]:
        return max(t for t, level in q if level == 0 and t <= t_fall)
    return min(t for t, level in q if level == 0 and t > t_fall)


@pytest.mark.parametrize("code", [0, 63])
@pytest.mark.parametrize("phase", [k / 16 for k in range(16)])
def test_stop_ends_on_a_whole_pulse(build, code, phase):
    """EN falls at sixteen phases of a CLK_OUT period: the outputs stop at the fall of Q that the latch waits for,
    every pulse whole, and nothing moves afterwards."""
    table = read_table(SKEWED)
    period = 2 * ring_period(table[0], code)
    out, ck, q = predict(table, 10.0, lambda t: code, 200.0)
    t_fall = out["CLK_OUT"][6][0] + phase * period
    # keep off the instants where two edges coincide
    near = min(abs(t - t_fall) for t, _ in ck + q)
    if near < 0.002:
        t_fall += 0.004
    rc, text = build(SKEWED, code=code, en_rise=10.0, en_fall=t_fall, stop=t_fall + 60.0)
    assert rc == 0, text
    q_last = last_fall(table, t_fall, ck, q)
    _, fixed = table
    for name, arc in (("CLK_OUT", "q_out_fall"), ("CKDIV", "q_div_fall")):
        want = [e for e in out[name] if e[0] <= q_last + fixed[arc] + EXACT]
        assert_edges(edges(text, name), want)
        assert want[-1][1] == 0


@pytest.mark.parametrize("code", [0, 63])
def test_stop_late_in_the_open_latch_comes_at_once(build, code):
    """EN falls while the latch is open but closer to CK's fall than the latch's delay: the latch has taken EN
    before it closes, and the stop comes at once. The transistors stop so at code 63, where the open window is
    no longer than the latch's delay (model bench, tt)."""
    table = read_table(SKEWED)
    _, fixed = table
    out, ck, q = predict(table, 10.0, lambda t: code, 200.0)
    q_fall = [t for t, level in q if level == 0][2]
    ck_fall = min(t for t, level in ck if level == 0 and t > q_fall)
    t_fall = ck_fall - fixed["q_enl_fall"] / 2
    rc, text = build(SKEWED, code=code, en_rise=10.0, en_fall=t_fall, stop=t_fall + 60.0)
    assert rc == 0, text
    q_last = max(t for t, level in q if level == 0 and t < t_fall)
    want = [e for e in out["CLK_OUT"] if e[0] <= q_last + fixed["q_out_fall"] + EXACT]
    assert_edges(edges(text, "CLK_OUT"), want)
    assert want[-1][1] == 0


def test_restart_after_a_stop(build):
    """After a stop the ring rests as before the first start: a second start gives the first start's edges."""
    table = read_table(SKEWED)
    out, _, _ = predict(table, 10.0, lambda t: 20, 33.0)
    out2, _, _ = predict(table, 50.0, lambda t: 20, 73.0)
    rc, text = build(SKEWED, code=20, en_rise=10.0, en_fall=33.0, en_again=50.0, stop=73.0)
    assert rc == 0, text
    got = edges(text, "CLK_OUT")
    second = [e for e in got if e[0] > 50.0]
    assert_edges(second, out2["CLK_OUT"])
    assert len(got) > len(second) and got[len(got) - len(second) - 1][1] == 0


# ---- code changes ------------------------------------------------------------------------
@pytest.mark.parametrize("code, code2, t_code2", [(0, 63, 31.37), (63, 0, 29.91), (17, 46, 40.05)])
def test_code_change_applies_from_the_next_ring_edge(build, code, code2, t_code2):
    """Each ring node takes the delay of the code present when its input switches: the edges follow the
    equations through the change, and the periods go from the old code's to the new code's."""
    table = read_table(SKEWED)
    out, _, _ = predict(table, 10.0, lambda t: code if t < t_code2 else code2, 120.0)
    rc, text = build(SKEWED, code=code, en_rise=10.0, code2=code2, t_code2=t_code2, stop=120.0)
    assert rc == 0, text
    got = edges(text, "CLK_OUT")
    assert_edges(got, [e for e in out["CLK_OUT"] if e[0] < 120.0])
    rises = [t for t, level in got if level]
    assert abs(rises[1] - rises[0] - 2 * ring_period(table[0], code)) < EXACT
    assert abs(rises[-1] - rises[-2] - 2 * ring_period(table[0], code2)) < EXACT


# ---- bad tables --------------------------------------------------------------------------
def damaged(tmp_path, how):
    lines = UNIFORM.read_text().splitlines()
    code_line = {int(l.split()[0]): k for k, l in enumerate(lines) if l.split() and l.split()[0].isdigit()}
    fixed_line = next(k for k, l in enumerate(lines) if l.startswith("fixed"))
    if how == "short line":
        lines[code_line[12]] = " ".join(lines[code_line[12]].split()[:-1])
    elif how == "long line":
        lines[code_line[12]] += " 0.1"
    elif how == "missing code":
        del lines[code_line[17]]
    elif how == "code twice":
        lines[code_line[5]] = lines[code_line[4]]
    elif how == "code out of range":
        lines[code_line[63]] = "64" + lines[code_line[63]][2:]
    elif how == "zero delay":
        lines[code_line[30]] = lines[code_line[30]].replace("0.100000", "0.000000", 1)
    elif how == "negative fixed delay":
        lines[fixed_line] = lines[fixed_line].replace("0.100000", "-0.100000", 1)
    elif how == "no fixed line":
        del lines[fixed_line]
    elif how == "two fixed lines":
        lines.insert(fixed_line, lines[fixed_line])
    elif how == "start excess eats the first cycle":
        words = lines[code_line[9]].split()
        lines[code_line[9]] = " ".join(words[:-1] + ["-0.900000"])
    elif how == "not a number":
        lines[code_line[40]] = lines[code_line[40]].replace("0.100000", "0.1x0000", 1)
    path = tmp_path / "damaged.tbl"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("how", ["short line", "long line", "missing code", "code twice", "code out of range",
                                 "zero delay", "negative fixed delay", "no fixed line", "two fixed lines",
                                 "start excess eats the first cycle", "not a number", "missing file"])
def test_bad_table_is_fatal(build, tmp_path, how):
    """A table the model cannot take whole stops the simulation with an error before any edge."""
    path = tmp_path / "nokit.tbl" if how == "missing file" else damaged(tmp_path, how)
    rc, text = build(path, code=3, stop=40)
    assert rc != 0, text
    assert "silringclockgen_model" in text and "FATAL" in text, text
    assert not edges(text, "CLK_OUT"), text
