# Sizing and the frequency plan

This note gives the measured figures behind the frequency plan of the drawn core: the range and spread at each
corner, the margins of the coverage rows under mismatch, the wiring that the drawing adds, the process and supply
crossings, the phase-noise estimate beside its bound, the cost of each bench, and EN stepped across the enable
latch. Every figure names its run.
"Extracted" means the ring core simulated from its extracted layout (`layout/ring_core.py`, capacitance only);
the clock buffer, enable latch, divider and output driver are still schematics with estimated wire loads.

## 1. Frequency plan at the five corners

Run: `make sweep` on commit "CI's time: ends, carries, startup and codestep at reltol 1e-3 ..." (`signoff sim
signoff/silringclockgen.toml sweep --samples 0`), extracted, no mismatch; the curves are in `doc/plots/sweep.png`
and every code in `doc/plots/sweep.csv`. `scripts/freq.py sweep` fits each corner's 64 periods to
T = a + b / (K + code) (F = a / T(63)) and prints K, F, every carry of bits 3-5 and the spread of each code's
measured periods (the largest over the 64 codes).

| corner | f0 (MHz) | f63 (MHz) | range f63/f0 | first step (%) | smallest step (%) | largest step (%) | K (fit) | F at 63 (fit) | fit rms | spread of a code's periods |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 298.6 | 849.3 | 2.844 | 3.59 | 0.581 (55->56) | 3.595 (0->1) | 25.45 | 25.1 % | 0.29 % | 0.063 % |
| ss_hot | 192.1 | 534.2 | 2.781 | 3.23 | 0.725 (59->60) | 3.766 (31->32) | 26.45 | 23.4 % | 0.54 % | 0.014 % |
| ss_cold | 198.4 | 566.6 | 2.856 | 3.66 | 0.734 (59->60) | 3.662 (0->1) | 24.95 | 25.5 % | 0.37 % | 0.021 % |
| ff_cold | 418.3 | 1210.5 | 2.894 | 3.69 | 0.474 (55->56) | 3.686 (0->1) | 25.45 | 23.3 % | 0.32 % | 0.065 % |
| ff_hot | 372.8 | 1069.5 | 2.869 | 3.34 | 0.731 (55->56) | 3.339 (0->1) | 26.85 | 19.3 % | 0.37 % | 0.108 % |

S = f(ff_cold) / f(ss_hot): 2.178 at code 0, 2.266 at code 63.

Every step lies between 0.47 % and 3.77 % at the five corners, inside the budget of 0.4 % to 3.8 %. The sawtooth of
the earlier networks is gone: bit 0's channel charge is balanced by a gate capacitor on VP and A that is inverted
while bit 0 is off, so bit 0 weighs its share at every code, and the carries at high codes stay above 0.47 %
(design failures, "Networks that track"). K still runs from 24.95 to 26.85 over the corners; the largest step moved
from 0->1 to 31->32 at ss_hot when the switches were shortened to centre the range (section 2). The largest spread of
a code's measured periods, 0.108 % at ff_hot, is a seventh of the smallest step there. The step against code at
every corner and at the four sf and fs crossings is in `doc/plots/steps_corners.png` (make steps_plot, from this run
and the run of section 5).

![steps](plots/steps_corners.png)

## 2. Coverage margins under mismatch

Run: the CI run named in the README (`signoff run signoff/silringclockgen.toml`, `ends` with 30 fixed-seed
mismatch samples at every corner, extracted core). The margin is the distance from the limit as a share of it; the
worst sample's number is in brackets.

| corner | f0 nominal (MHz) | f0, worst sample | margin to 440 MHz | f63 nominal (MHz) | f63, worst sample | margin to 520 MHz | smallest carry 15->16, 31->32 |
|---|---|---|---|---|---|---|---|
| tt | 298.6 | 301.8 (27) | 31.4 % | 848.4 | 842.0 (10) | 61.9 % | 1.79 % |
| ss_hot | 192.1 | 194.2 (27) | 55.9 % | 534.2 | 529.5 (8) | 1.8 % | 3.18 % |
| ss_cold | 198.4 | 200.6 (27) | 54.4 % | 566.6 | 561.3 (8) | 7.9 % | 2.42 % |
| ff_cold | 418.2 | 422.7 (27) | 3.9 % | 1206.6 | 1197.4 (10) | 130.3 % | 1.46 % |
| ff_hot | 372.7 | 376.8 (27) | 14.4 % | 1067.1 | 1059.3 (10) | 103.7 % | 2.12 % |

S1 holds at every corner and sample, with 3.9 % at ff_cold, code 0, and 1.8 % at ss_hot, code 63. The worst-sample
ratio f63(ss_hot) / f0(ff_cold) is 529.5 / 422.7 = 1.253, under the 1.255 that both 3 % margins need (budget 536 and
427 MHz; `signoff/pending`, s1_margin): the networks that track lost 0.6 % of it, the redrawn rows 1.3 % at code 63,
and shortening every switch by about 2 % moved the range up by 0.8 % at code 63 and 0.2 % at code 0, which is as
far as the largest step at ss_hot (3.77 %, 31->32) allows under its 3.8 % budget. The carries bench's five carries
(7->8, 23->24, 39->40, 47->48 and 55->56) stay positive in all 30 samples at ff_cold, the worst 0.306 % (sample 26;
project row carries_mismatch, on the ring core with the macro's load on its tap).

## 3. Range lost to the drawing, and regained

The first drawing of the core (one row of five stages) moved f0 at ff_cold from 434.9 to 445.9 MHz and cut the
ratio f63(ss_hot) / f0(ff_cold) from 1.295 (schematic) to 1.220. Scratch runs of `ends` at ff_cold and ss_hot on
edited copies of the extracted netlist located the loss: removing the wiring on VP and A gave back 1.0 % of the
ratio, removing all wiring left 1.253. Lengthening every network device raised the ratio but broke the binary
weights (the long LSB's channel charge); widening the stage inverters lowered the fixed share F and raised the
ratio to 1.278, 1.291 and 1.305 at 1.25x, 1.32x and 1.40x, against power at tt of 192.6, 197.6 and 205.3 uW (S4:
200 uW). The column drawing with the inverters at 1.3x is the result; its steps are in `doc/failures.md`.

## 4. Wiring of the drawn core

Run: `python3 layout/ring_core.py`, then `signoff extract signoff/ring_core.toml ring_core stage_chain`; the sum
of the extracted capacitors on each net of `build/extracted/ring_core.spice`, against the estimates that the
schematic carried. The drawing with the charge-balance capacitors (commit 486d1c1) against the previous one,
without them, extracted by the same command.

| nets | extracted (fF) | previous drawing (fF) | estimate or budget (fF) |
|---|---|---|---|
| ring nodes R0, R1, R2, R3, TAP | 6.41, 7.25, 6.84, 7.35, 6.03 | 6.40, 7.24, 6.83, 7.34, 6.02 | 2 (estimate) |
| VP of D1, D2, D3, D4 | 2.04, 1.92, 2.04, 2.04 | 1.85, 1.74, 1.85, 1.85 | at most 1 (budget) |
| A of D1, D2, D3, D4 | 1.83, 1.83, 1.83, 1.84 | 1.62, 1.62, 1.62, 1.62 | at most 1 (budget) |
| the NAND's VP and AF | 3.04, 3.44 | 2.85, 3.22 | at most 1 (budget) |
| input to output of the NAND, D1, D2, D3, D4 | 0.95, 1.37, 1.96, 1.40, 1.57 | 0.95, 1.37, 1.96, 1.40, 1.57 | |
| code lines D0-D5 | 14.5, 13.9, 18.1, 14.0, 15.3, 12.0 | 13.6, 14.0, 18.3, 13.9, 15.4, 11.9 | 8 (estimate) |
| code lines DB0-DB5 | 14.6, 18.7, 14.8, 9.7, 13.0, 18.2 | 12.3, 18.9, 15.0, 9.8, 13.0, 18.3 | 8 (estimate) |

Each network's charge-balance capacitor (XPD0, XND0) stands in its row right after bit 0, the longest device,
at the same gate spacing: both its regions are on the node, where the node bar already starts, so the row's
regions alternate on after it as before and the row still ends on the node at the inverter. Its gate is on the
other row's bit-0 line (D0 in the header, DB0 in the footer), which runs over bit 0's head of that row, not over
the capacitor: the capacitor's head stands between the rows (1.0 um beyond the row's own heads) and a Metal2 jog
takes it to under that line, with vias up to Metal4; the D0 line runs on to the header's jog in the highest
stage. Each row is 1.23 um longer, and the node bar with it: VP rose by 0.18-0.19 fF and A by 0.21 fF (the
capacitor's second node region and its contacts, and the longer bar), the NAND's VP and AF by 0.19 and 0.22 fF.
D0 and DB0 carry 0.9 and 2.3 fF more, their jogs and the capacitors' heads; the ring nodes and the couplings
between stages did not change by more than 0.01 fF. The capacitors' own gate capacitance is in the device models,
not in these sums.

The core is 34.1 x 64.6 um: the five stages stacked in one column in one orientation (NAND, D4, D1, D3, D2 from
the bottom) between two empty slabs of rails, ties and well, the code lines vertical on Metal4 past each stage's
gates, codein and codeinv below the column. Each network is one row of gates at one spacing (0.25 um from each
gate to its contacts), read from `analog/header.spice` and `analog/footer.spice` and grouped by gate net, the
copies of a bit side by side under one gate head. A dummy gate tied to the rail, with both its regions on the
rail, stands at the row's outer end beside the longest device, so that the node bar starts after it; after an
odd count of devices the last region is the node, and the stage's P1 or N2 continues the row on it. Where a
region is wider than a network gate, its width changes 0.18 um from that gate.

VP fell by 0.26 fF, because the node bar no longer runs over the longest device. A rose by 0.11 fF and the ring
nodes by 0.3-0.6 fF, because the equal gate spacing and the dummy make each row about 2 um longer, and the ring's
Metal2 stubs to their tracks with it. The NAND's AF rose by 0.30 fF: its footer now sits over an empty slab, like
every other stage's footer over the next stage's header (0.39 fF to VDD against 0.08 fF before). D2's
input-to-output coupling fell from 2.18 to 1.96 fF with R2's stub moved above D2's output, but R1 and R2 still
run side by side between D3's and D2's inputs. The D2, D5 and DB5 lines carry 4-6 fF more than before, most of it
to their neighbours at 0.51-0.54 um.

The composition with the always-on device and bits 4 and 5 built as 3, 2 and 4 copies of one unit (header
0.3/0.3 um, footer 0.3/0.5 um, bits 0-3 as now), drawn by the same script from scratch copies of the two
networks, passes the kit's DRC and LVS and signoff's drc and lvs. Its rows are about 4 um longer, and VP and A of
each dcell come to 2.62 and 2.54 fF, the NAND's VP and AF to 3.65 and 4.10 fF, the ring nodes to 6.07-7.45 fF
(the same extraction of that drawing).

### The open stage chain against the ring

`layout/ring_core.py` draws `stage_chain` from the same cells: each ring position in five slabs laid out as the
ring's, with an empty slab between positions and at both ends, its driver, the stage under test and its load in
their ring slabs, the other two slabs empty, and the four nodes around the stage under test (S, A, Y, Z) drawn as
the ring's own wires on the ring's tracks. Same run as above, `build/extracted/stage_chain.spice`.

| chain net (ring net) | N: A, Y | 1: A, Y | 2: A, Y | 3: A, Y | 4: A, Y |
|---|---|---|---|---|---|
| ring node | TAP, R0 | R0, R1 | R1, R2 | R2, R3 | R3, TAP |
| ring (fF) | 6.03, 6.41 | 6.41, 7.25 | 7.25, 6.84 | 6.84, 7.35 | 7.35, 6.03 |
| chain (fF) | 6.06, 6.58 | 6.55, 7.03 | 7.34, 7.03 | 7.03, 7.38 | 7.02, 6.04 |

VP and A of the stages under test: 2.04-2.06 and 1.84 fF (ring 1.92-2.04 and 1.83-1.84), the NAND's VP and AF 3.05
and 3.44 fF (3.04 and 3.44); the drawing with the charge-balance capacitors.

The sum of the five positions' rise and fall delays against the ring's period (`chain_period` and `core_ring`,
`signoff run signoff/ring_core.toml`; code 0 by hand, the same two decks with the code low). The first row is the
present drawing, with the charge-balance capacitors and the networks that carry them (`signoff run
signoff/ring_core.toml -j 1`, extracted, commit 486d1c1: ring 850.2, 535.0 and 1209.2 MHz), the second the
drawing before them, the other two the one before that:

| code | tt | ss_hot | ff_cold |
|---|---|---|---|
| 63: chain / ring (ps) | 1183.9 / 1176.3 (+0.65 %) | 1872.7 / 1869.2 (+0.18 %) | 838.3 / 827.0 (+1.36 %) |
| 63, before the capacitors: chain / ring (ps) | 1176.3 / 1169.3 (+0.60 %) | 1861.2 / 1858.4 (+0.15 %) | 831.7 / 821.2 (+1.28 %) |
| 63, previous drawing: chain / ring (ps) | 1161.3 / 1154.6 (+0.58 %) | 1837.4 / 1834.8 (+0.14 %) | 821.2 / 811.0 (+1.26 %) |
| 0, previous drawing: chain / ring (ps) | 3436.3 / 3308.9 (+3.85 %) | 5263.4 / 5144.1 (+2.3 %) | not run |

The drawing before the capacitors ran 1.3 % slower at code 63 than the one before it at all three corners (538.1
MHz at ss_hot against 545.0), the cost of its heavier ring nodes. The present one is 0.6-0.7 % slower again (535.0
MHz at ss_hot, 15 MHz above the core's 520 MHz row): the lighter bits 3-5 of the present networks and the
capacitors' charge on VP and A, the ring nodes being unchanged; the macro's coverage rows are not yet rerun on it.

The wiring is the ring's; the rest of the difference is in how the bench drives the chain, one edge each way
from rest, S from a standard-cell buffer, Z driving no gate. At code 63, S ramped over 0.15 ns instead gives
1154.7 ps at tt, the ring's own period. At code 0 the chain's rises come 4-5 % late at tt (the falls 1 %);
S ramped over 0.5 ns takes 0.7 % off the sum and 15 fF on each Z 0.8 % more, and S pulsed at the ring's period (3.31 ns) with 0.5 ns ramps, 15 fF
on each Z and the third edges measured brings it to 3327.2 ps, +0.55 % from the ring's (tt; variants of
chain_period by hand). The model's stage tables stand for the ring when they are taken in that state: a
stage in its ring rhythm, its driver's input and its load's output loaded as in the ring.

The stage bench (`benches/stage.sp`, `make model`) takes them in that state: each driver's input is a copy of the
driver before it, so the drivers run as the ring does, and each Z carries 17.5 fF, a dcell's input charge up to its
half swing at tt (`benches/dcell_input.sp`: 17.5-17.7 fF at tt, 16.8-19.0 fF over the corners). The sum of the
delays in model/tables/ then gives each code's ring frequency within 0.55-0.89 % of the sweep on the extracted
core at every corner (codes 0 and 63 within 0.71 %; doc/plots/sweep.csv against the tables of `make model`, whose
stage bench takes 20 ps steps: at 10 ps it was 0.49-0.59 % and 0.30 %).

## 5. Crossings of process and supply

The locked corners are slow or fast in both devices, with the matching supply and temperature. The crossings add
sf and fs at both ends of the supply and temperature range, ff slowed by low supply and heat, and ss sped by high
supply and cold. CI runs the sweep at fs, 1.32 V, 0 C, where the steps are tightest, with the project rows
crossing_monotonic and crossing_max_step (`signoff/crossings.toml`, a configuration of its own). The whole table is
`make crossings`: `ends`, `idle`, `startup` at code 63, `codestep` and `enstop` at all six crossings and `sweep` at
the four sf and fs points, on the extracted core with no mismatch. Run: the same commands, six at a time, on commit
"Model tables of the five corners again from make model ...", table by `scripts/collect.py crossings`.

| corner | process, VDD, temp | f0 / f63 (MHz) | smallest / largest step (%) | smallest carry (%) | K (LSB), F (%) of the fit | start-up error at code 63 (%) | disabled current (nA) | code change: overshoot (%), settling (ns) | shortest EN pulse (%) |
|---|---|---|---|---|---|---|---|---|---|
| sf_low_hot | sf, 1.08 V, 85 C | 233.5 / 659.3 | 0.764 / 3.491 | 0.829 | 26.1 / 23.0 | 0.0025 | 46.3 | 2.38 / 3.60 | 46.8 |
| sf_high_cold | sf, 1.32 V, 0 C | 367.6 / 1059.5 | 0.536 / 3.688 | 0.536 | 25.2 / 24.3 | 0.0121 | 3.5 | 2.75 / 2.53 | 46.6 |
| fs_low_hot | fs, 1.08 V, 85 C | 232.2 / 646.8 | 0.706 / 3.317 | 0.719 | 26.4 / 24.2 | 0.0039 | 23.4 | 2.07 / 4.44 | 47.2 |
| fs_high_cold | fs, 1.32 V, 0 C | 369.0 / 1051.8 | 0.327 / 3.725 | 0.327 | 25.2 / 26.2 | 0.0002 | 4.1 | 2.15 / 3.94 | 47.0 |
| ff_low_hot | ff, 1.08 V, 85 C | 276.6 / 785.7 | not run | not run | not run | 0.0032 | 149.1 | 2.42 / 3.02 | 47.2 |
| ss_high_cold | ss, 1.32 V, 0 C | 321.5 / 915.0 | not run | not run | not run | 0.0134 | 0.8 | 2.20 / 3.29 | 46.7 |

Every run gave its figures, and every row of the specification holds at every crossing. The steps lie between
0.327 % and 3.725 %; the smallest, 47->48 at fs, 1.32 V, 0 C, is under the 0.4 % budget (`signoff/pending`,
step_budget). S1 holds with room (f0 at most 369.0 MHz, f63 at least 646.8 MHz), and the disabled current is at most
149.1 nA (ff at 1.08 V and 85 C). The earlier networks missed S2 at fs, 1.32 V, 0 C (47->48 at -0.074 %, the first
step at 4.16 %), where the PMOS header sets more of each stage's delay and its short bits shifted against its long
bit 0; the networks that track hold there.

## 6. Phase-noise estimate

Run: the CI run's `pnoise` bench (tt, code 31, extracted core; `scripts/pnoise.py`), which prints -101.8 dBc/Hz at
1 MHz. This figure is not an estimate of the running ring. The script's `.op` and `.noise` decks drive EN with a
PWL source whose DC value is 0 V, so the frozen operating point is the stopped ring with ENL low and every code
switch off; its flicker share prints 0 % because the excess is clipped at zero, one node is held at a time while
the other four stages stay an open chain, and the bound uses the whole macro's power (read from the script; it was
not rerun with other settings here). The estimate is rebuilt on the running ring, with every ring node held at once
and the flicker term unclipped, in the next step; until then the stretch row prints the old figure.

## 7. Disabled current, start-up and the budgets

The CI run named in the README gives the disabled current at ff_hot as 184.6 nA (S5: 200 nA), above the 180 nA
budget: the wider stage inverters leak more, the enable latch adds about 9 nA, and the charge-balance capacitors,
inverted while the macro is off, about 3 nA. Start-up holds within 0.061 % from 20 ns on at every corner and code
(S3: 1 %; 40 ps steps up to code 31). Power at tt is 197.4 uW at code 18 against S4's 200 uW and the 195 uW budget,
with the clock path's wire loads at their 0.2 fF/um estimate. At three times that estimate S4 reads 206.8-211.7 uW
and TAP's 4 fF more slows the ring by 2.1 % at both ends, which would put f63 at ss_hot under S1 in the worst
sample: the loads stay at 1x in the configuration until the clock path is drawn (design failures, "Clock path
against its re-estimated wire loads").

## 8. Run time of the benches

CI must end inside 30 minutes on 8 cores and under 10,800 CPU-seconds, aiming at 10,000, so that a 2-core machine
ends inside 120 minutes. The first CI run with the networks that track and the carries bench (commit "The model's
planted chain fault rewritten ...") took 2061 s and 12,209 CPU-seconds; the CI run named in the README, after the
changes below, 1748 s and 9,696. CPU-seconds of each bench from its run folders (first to last file of each run, one
thread a run, all eight cores busy; the model bench runs two decks at once, so its figure is below its CPU time):

| bench | runs | first CI run | CI run of the README | budget |
|---|---|---|---|---|
| `ends` | 155 | 2906 | 2184 | 2800 |
| `carries` | 30 | 2434 | 1538 | 1200 |
| `model` | 5 | 1504 | 1121 | 1100 |
| `testmode` | 10 | 986 | 890 | 900 with tmseq |
| `sweep` | 5 | 782 | 679 | 1100 |
| `startup` | 15 | 717 | 578 | 400 |
| `codestep` | 5 | 549 | 490 | 450 |
| `enstop` | 5 | 371 | 354 | 350 with its fault |
| `tmseq` | 1 | 330 | 265 | with testmode |
| `flow` | 1 | 286 | 244 | 650 with the rest |
| `pnoise` | 1 | 300 | 210 | 300 |
| `idle` | 5 | 102 | 94 | with flow |
| `logic` | 1 | 8 | 7 | with flow |

Each shortened bench was checked once against the run it replaces, and its deck says how:
- `ends`: three periods a state, all measured, since the first whole period after a change is within 0.01 % of
  those that follow (f0 and f63 within 0.01 %, carries within 0.03 % of four periods a state); 20 ps steps (f0 and
  f63 within 0.05 % of 10 ps); reltol 1e-3 (f0, the carries and f63 at ss_hot within 0.025 %; f63 and f_out63 at
  ff_cold 0.34 % low, 11 % inside f_out63's 680 MHz).
- `sweep`: three periods a code and 20 ps steps (at ss_hot the smallest and largest step within 0.002 % of four
  periods at 10 ps).
- `startup`: 202 ns after EN (the definition asks 200), 40 ps steps up to code 31 (max_err_pct 0.0028-0.042 % against
  0.0007-0.0021 % at 10 ps; make typ keeps 10 ps for its frequency), reltol 1e-3.
- `testmode` and `tmseq`: 40 ps steps up to code 31 (count error within 0.006 of 10 ps at code 0, ss_hot); TM falls
  15 ns sooner, 10 ns after the latest DONE. The counter's window and synchronisers set the rest of the run.
- `carries`: the five carries that `ends` does not hold, twelve periods a code with the last ten measured, reltol
  1e-3, on the ring core alone with the macro's load on its tap (every carry within 0.002 % of the whole macro).
- `codestep`: reltol 1e-3 (overshoot 1.381 against 1.385 %, settling 5.66 ns as before, ss_hot).
- `model`: the macro's sweep at 20 ps steps (err_pct within 0.17 % and edge_err_ns within 0.005 ns of 10 ps), and
  its planted fault aimed at the row model_typ at tt alone.

## 9. EN stepped across the latch

The enable latch (`analog/enlatch.spice`) passes EN to ENL while Q is low and CK is high. It decides twice a CLK_OUT
period: at CK's fall, where it closes after the first half of Q's low phase, and at Q's rise, which ends the short
transparency between CK's rise and Q's rise. The `enstop` bench tries eight coarse EN phases on the whole macro and
never came near either decision (its shortest pulse is 47.2-47.4 % at every corner). Here EN's edge is stepped in
5 ps steps through ±100 ps around both, falling and rising.

### 9.1 The bench on the clock path alone

`benches/enstep.sp` holds 165 copies of the clock path (`benches/clock_path.spice`: the clock buffer, enable
latch, divider and output driver instanced and loaded as in `analog/silringclockgen.spice`, which
`tests/test_enstep.py` compares line by line). Each case is its own copy, with CLK_OUT's 60 fF pad load, CKDIV's
15 fF and the ring core's EN input on ENL (18.3-21.0 fF, charge over swing up to 95 % of VDD, measured by the bench
on a drawn ring core driven by an enable latch). A kit `sg13g2_buf_1` drives each copy's clock buffer input, as the
ring's tap does, so that CK's edges are the clock buffer's own into the macro's CK load; a kit buffer on CK itself
would give its own edges and leave the clock buffer out. The source is the corner's ring period at code 63 or code 0
(one over `ends.f_code63_mhz` and `ends.f_code0_mhz` of the CI run named in the README), half high. EN comes
through the kit buffer from an edge of 80 ps (10-90 %), as in the other benches.

Every copy starts stopped, with EN low and CK high, which has one operating point. The falling cases start at
0.1 ns and run for two ring periods before EN falls. The rising cases stay stopped while CK runs. In the macro CK
stops within a ring period once ENL falls, so a rising EN meets a running CK only while the ring is still stopping;
with CK running throughout, the bench tries each rising edge against every CK edge that the macro could give it. One
reference copy runs throughout; its CK fall two ring periods after the first, and its Q rise after that, are the
landmarks. The deck types each corner's delays from the sources to the landmarks and to the EN pin
(`scripts/enstep.py` prints them and each group's mean offset error).

`scripts/enstep.py cases` takes, for each case:

- the offset: EN's 50 % crossing minus the nearest landmark of its kind. A case more than 2.5 ps (half a step) from
  its nominal offset fails the run;
- the shortest whole pulse, high or low, of CLK_OUT and CKDIV that ends after EN's crossing, as a share of the
  CLK_OUT period (twice the reference's CK period); a runt counts as 0, and so does a case whose ENL does not end
  within 10 % of its new rail, whose outputs rise after ENL has settled low, or that gives no whole high pulse after
  EN rises;
- ENL's settling: from EN's crossing to ENL's last entry into the band within 10 % of its new rail. It includes the
  wait for the latch's open phase, up to a CLK_OUT period;
- ENL's swing: from ENL's last exit from its old rail's band to that entry, the time it spends between the rails.

### 9.2 Results on the clock path

Runs: `signoff sim signoff/silringclockgen.toml enstep --corner CORNER --samples 0 [--at code=0] -j 1`, schematic
clock path, one run a line, 164 cases each:

| corner | code | shortest pulse | where | longest ENL settling | longest ENL swing | CPU-s |
|---|---|---|---|---|---|---|
| ss_hot | 63 | 46.94 % | CKDIV low, EN rising 100 ps before CK's fall | 4.098 ns | 455 ps | 215 |
| ss_cold | 63 | 46.78 % | CKDIV low, EN falling 5 ps before Q's rise | 3.928 ns | 435 ps | 240 |
| ss_hot | 0 | 48.88 % | CKDIV low, EN falling 18 ps before Q's rise | 9.093 ns | 449 ps | 346 |
| ss_cold | 0 | 48.87 % | CKDIV low, EN falling 11 ps before Q's rise | 8.842 ns | 433 ps | 340 |
| tt | 63 | 46.89 % | CLK_OUT low, EN falling 19 ps before Q's rise | 2.609 ns | 293 ps | 234 |

EN landed within 1.5 ps of its nominal offset in every case of these runs (group means within 0.04 ps at tt); the
ff corners have not been run on all 164 cases.

No EN edge cuts a pulse. The shortest pulse is the output's own duty cycle, low 46.8-46.9 % at code 63 and 48.9 %
at code 0, within 0.1 % of the cases far from either landmark; `enstop` gives 46.77 % at ss_cold in the CI run named
in the README. The longest settling is EN falling 100 ps before CK's fall: the latch has just closed, and ENL follows at the
next open phase, a CLK_OUT period later. ENL's swing, 10 to 90 % of its way, is 0.43-0.46 ns at the slow corners
with the ring core's 20 fF on it; no case left ENL between the rails longer than that, since no step crossed the
latch's decision (section 9.4).

The project row `en_step` runs the bench at code 63 at ss_hot and ss_cold in CI: the shortest period is where a cut
of a given length is the largest share of the pulse, and the slow corners have the slowest latch and ENL against
it. Each run costs 215-240 CPU-s at code 63 and about 340 at code 0: about 20 s to read 11,000 transistors, 30 s
for the operating point and the rest for the transient at 20 ps steps at most. Both slow corners together take 455
CPU-s against the 200 that section 8's budget gives them (design failures, "EN stepped across the latch"), and code 0
is run by hand only.

### 9.3 The whole macro

Run: `make enstep_macro JOBS=2` (`signoff sim signoff/silringclockgen.toml enstep_macro --corner tt --samples 0`,
extracted ring core, schematic clock path). For codes 0 and 63 a reference run with EN held high gives the
landmarks, the CK fall that closes the latch's window at least four ring periods after EN rises and the Q rise
after it; then each of 41 offsets around each landmark is one run in which EN falls at that offset and rises again
once the ring has stopped. The run up to EN's fall is the reference run, so each offset is exact; the deck types
EN's fall delay at the pin. `scripts/enstep.py collect` reads every run again:

| code | landmark | runs | offsets | shortest pulse | at offset | longest ENL settling | longest ENL swing |
|---|---|---|---|---|---|---|---|
| 0 | CK's fall, 16.579 ns | 41 | -99.9 to +100.1 ps | 48.93 % | -94.9 ps | 5.974 ns | 293 ps |
| 0 | Q's rise, 18.468 ns | 41 | -99.9 to +100.1 ps | 48.93 % | -24.9 ps | 4.087 ns | 293 ps |
| 63 | CK's fall, 7.174 ns | 41 | -99.9 to +100.1 ps | 46.94 % | -44.9 ps | 2.633 ns | 301 ps |
| 63 | Q's rise, 7.883 ns | 41 | -99.9 to +100.1 ps | 46.92 % | -24.9 ps | 1.925 ns | 301 ps |

All 164 runs stopped the ring after a whole pulse and restarted it, and no EN edge cut a pulse: the shortest is the
output's duty cycle, as on the clock path. The whole macro took 1,095 CPU-s (166 runs, 6.6 CPU-s each, 561 s on two
cores). A first run with the deck's EN fall delay 14 ps short of the pin's covered -86 to +114 ps with the same
shortest pulses. At tt the clock path alone gives the same shortest pulse within 0.05 % and ENL swings within 3 %
(293 against 301 ps), which shows that its ENL load stands in for the ring core's.

### 9.4 Where the latch decides

In every run above, ENL's settling falls one for one as EN's offset grows, in all four groups and over the whole
±100 ps: ENL follows each EN edge at the same later moment, so no step crossed the latch's decision. The latch needs
EN at its input well before CK's fall, through a stack of three minimum devices onto MB, and between CK's rise and
Q's rise it never passes EN at all. The decision was found by moving both windows earlier, with the deck's early
parameter (`--at early=...`, which scripts/enstep.py reads back), and on the whole macro with earlier shifts:

| run | EN | decision | settling just before it | shortest pulse |
|---|---|---|---|---|
| clock path, ss_hot, code 63, windows 200 and 350 ps earlier | rising | 260-264 ps before CK's fall | 0.89 ns, against 0.72 ns far from it | 46.94 % |
| clock path, ss_hot, code 63, windows 350 ps earlier (200 and 500 on either side) | falling | 320-325 ps before CK's fall | 1.14 ns, against 0.93 ns far from it | 46.94 % |
| whole macro, tt, code 63, shifts -300 to -100 ps | falling | 190-195 ps before CK's fall | 0.75 ns, against 0.59 ns far from it | 46.9 % |

Around Q's rise no decision was met from 600 ps before it to 100 ps after. Near each decision ENL comes later by up
to 0.2 ns as the latch regenerates, and its swing stays within 7 ps of its usual 455 ps; on either side the pulse in
flight is whole and the shortest pulse is the duty cycle. The clock-path runs were hand runs of the deck with both
landmark delays of ss_hot moved 200, 350 and 500 ps earlier, what `--at early=200e-12` (and so on) now does, at 211-226
CPU-s each; the whole macro's were `signoff sim signoff/silringclockgen.toml enstep_macro --corner tt --samples 0
--at code=63 --at land=7.1737e-9,7.8834e-9 --at shift=-300e-12,...,-100e-12` (82 runs). The `en_step` row keeps its
windows at ±100 ps around each landmark; a row that steps across the decisions would centre its windows about 300 ps
before CK's fall at the slow corners.
