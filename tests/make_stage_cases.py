#!/usr/bin/env python3
# ==========================================================================================
# make_stage_cases.py    A stage run of known delays for stage_tables.py
# ==========================================================================================
"""Writes tests/cases/stage_known/stage.txt.gz, clock.txt.gz, enable.txt.gz and start.txt.gz: the stage, enable and
start benches' wave files as the chain's loop and the two replicas would give them, with linear 20 ps edges and delays
set here, so that tests/test_stage_tables.py can check model/stage_tables.py against them:
    python3 tests/make_stage_cases.py
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent / "cases" / "stage_known"
VDD = 1.2
EDGE = 20e-12
TCODE = 2.4e-9      # the replica's window, as benches/stage.sp
CODES = 64


def rise_delay(k, n):
    """Known rise delay of position k (0 = the NAND) at code n, s."""
    return (300 - 3 * n + 10 * k) * 1e-12


def fall_delay(k, n):
    return (200 - 2 * n + 7 * k) * 1e-12


ENL_NAND = [(150 + n) * 1e-12 for n in range(CODES)]
# the start replica: the excess at code 0 and each bit's opening time, s
START_E0 = -20e-12
START_TAU = (0.9e-9, 0.5e-9, 0.45e-9, 0.35e-9, 0.38e-9, 0.4e-9)
START_CODES = (0, 1, 2, 4, 8, 16, 32)
START_TCODE = 10e-9  # as benches/stage_start.sp
FIXED = {"en_enl_rise": 260e-12, "q_enl_fall": 400e-12,
         "ck_q_rise": 120e-12, "ck_q_fall": 170e-12, "q_out_rise": 230e-12, "q_out_fall": 240e-12,
         "q_div_rise": 210e-12, "q_div_fall": 220e-12}


def tap_ck_rise(n):
    """Known clock buffer delays at code n, s: slower on the low codes' slow tap edges."""
    return (260 - n) * 1e-12


def tap_ck_fall(n):
    return (200 - n / 2) * 1e-12


def period(n):
    return sum(rise_delay(k, n) + fall_delay(k, n) for k in range(5))


def settled_start(n):
    """EN to the tap's first rise from the settled delays: the latch, the NAND's release and the nine arcs."""
    arcs = (rise_delay(1, n) + fall_delay(2, n) + rise_delay(3, n) + fall_delay(4, n) + rise_delay(0, n)
            + fall_delay(1, n) + rise_delay(2, n) + fall_delay(3, n) + rise_delay(4, n))
    return FIXED["en_enl_rise"] + ENL_NAND[n] + arcs


def start_excess(n):
    """The known start excess: START_E0, and tau_k (1 - T(n) / T(n - 2^k)) for each bit k of n."""
    return START_E0 + sum(START_TAU[k] * (1 - period(n) / period(n - (1 << k))) for k in range(6) if n >> k & 1)


def toggles(start_level, times):
    """(start level, sorted toggle times) of one digital-looking wave."""
    return start_level, sorted(times)


def sample(t, wave):
    level, times = wave
    points_t, points_v = [0.0], [level]
    for when in times:
        points_t += [when - EDGE / 2, when + EDGE / 2]
        points_v += [level, VDD - level]
        level = VDD - level
    return np.interp(t, points_t, points_v)


def main():
    HERE.mkdir(parents=True, exist_ok=True)
    # the chain: A of position k toggles every half period H, k H / 5 after the loop's start of each half period;
    # the code steps every four half periods, 0.1 ns after the start of the first
    a_times, y_times, codemon_steps, t = [[] for _ in range(5)], [[] for _ in range(5)], [], 0.5e-9
    first = [1, 0, 1, 0, 1]  # A's level before each position's first toggle
    level = list(first)
    for n in range(CODES):
        half = 5 * (rise_delay(2, n) + fall_delay(2, n)) / 2
        codemon_steps.append((t + 0.1e-9, n))
        for j in range(4):
            for k in range(5):
                when = t + j * half + k * half / 5
                a_times[k].append(when)
                falling = level[k] == 1
                # an edge before the pins change is still the last code's
                code = n if when >= t + 0.1e-9 or n == 0 else n - 1
                y_times[k].append(when + (rise_delay(k, code) if falling else fall_delay(k, code)))
                level[k] = 1 - level[k]
        t += 4 * half
    # the count reaches 64: the pins read 0 again until the run stops
    codemon_steps.append((t + 0.1e-9, 0))
    t_chain = t + 1e-9
    # the replica: EN rises at 0.1 ns, Q rises at 0.8 ns and falls at 1.2 ns, EN falls at 1.0 ns in each window
    enr, qr, enlr, r0r = [], [], [], []
    for n in range(CODES):
        base = n * TCODE
        enr += [base + 0.1e-9, base + 1.0e-9]
        qr += [base + 0.8e-9, base + 1.2e-9]
        enlr += [base + 0.1e-9 + FIXED["en_enl_rise"], base + 1.2e-9 + FIXED["q_enl_fall"]]
        r0r += [base + 0.1e-9 + FIXED["en_enl_rise"] + ENL_NAND[n], base + 1.4e-9]
    # the clock path on Y4: CK follows at the code on the pins, Q toggles on CK's rise, CLK_OUT and CKDIV follow Q
    y4_level, ck, q, out, div, q_level = 0, [], [], [], [], 0
    for when in y_times[4]:
        y4_level = 1 - y4_level
        code = max([n for start, n in codemon_steps[:-1] if start <= when], default=0)
        ck.append(when + (tap_ck_rise(code) if y4_level else tap_ck_fall(code)))
        if y4_level:
            q_level = 1 - q_level
            q_when = ck[-1] + (FIXED["ck_q_rise"] if q_level else FIXED["ck_q_fall"])
            q.append(q_when)
            out.append(q_when + (FIXED["q_out_rise"] if q_level else FIXED["q_out_fall"]))
            div.append(q_when + (FIXED["q_div_rise"] if q_level else FIXED["q_div_fall"]))
    # the start replica: EN high from 0.1 to 0.9 ns of each window; the tap falls half way to its first rise and
    # rises once more 0.3 ns after it
    ens, enls, taps = [], [], []
    for window, n in enumerate(START_CODES):
        base = window * START_TCODE + 0.1e-9
        tap_rise = settled_start(n) + start_excess(n)
        ens += [base, base + 0.8e-9]
        enls += [base + FIXED["en_enl_rise"], base + tap_rise + 0.5e-9]
        taps += [base + tap_rise / 2, base + tap_rise, base + tap_rise + 0.15e-9, base + tap_rise + 0.3e-9]
    t_end = max(t_chain, CODES * TCODE, len(START_CODES) * START_TCODE)
    # every ramp's ends and the code steps: the waves are exact between them
    corners = [when + side * EDGE / 2 for wave in (*a_times, *y_times, ck, q, out, div, enr, qr, enlr, r0r,
                                                    ens, enls, taps)
               for when in wave for side in (-1, 1)]
    grid = np.unique(np.r_[0.0, corners, [start for start, _ in codemon_steps], t_end])
    codemon = np.full(len(grid), -1.0)
    for start, value in codemon_steps:
        codemon[grid >= start] = value
    stage = [(grid, codemon)]
    for k in range(5):
        stage += [(grid, sample(grid, toggles(first[k], a_times[k]))),
                  (grid, sample(grid, toggles(1 - first[k], y_times[k])))]
    clock = [(grid, sample(grid, toggles(0, w))) for w in (ck, q, out, div)]
    enable = [(grid, sample(grid, toggles(0, w))) for w in (enr, qr, enlr)] + [(grid, sample(grid, toggles(1, r0r)))]
    start = [(grid, sample(grid, toggles(0, ens))), (grid, sample(grid, toggles(0, enls))),
             (grid, sample(grid, toggles(1, taps)))]
    note = "generated by: python3 tests/make_stage_cases.py (known delays, linear 20 ps edges)"
    for name, columns in (("stage.txt.gz", stage), ("clock.txt.gz", clock), ("enable.txt.gz", enable),
                          ("start.txt.gz", start)):
        table = np.column_stack([part for pair in columns for part in pair])
        np.savetxt(HERE / name, table, fmt="%.7e", header=note)


if __name__ == "__main__":
    main()
