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

## 6. Phase noise of the running ring

The estimate combines the device noise of the ring at a frozen operating point with the ring's impulse sensitivity
function (ISF), as `scripts/pnoise.py` describes. The frozen point is the enabled ring at its mid-rail solution.
EN is held at VDD at DC and every ring node is set near VDD/2, so that the odd loop settles with each stage at its
switching voltage and both networks conducting. The script checks the point and fails with no figure otherwise.
ENL must be within 5 % of VDD, every ring node between 0.3 and 0.7 VDD, each code line D and DB at its code's
level, every stage's VP and A rail at least 0.2 % of VDD from its supply, and the ring core must draw at least
10 uA from its own metered supply. The stopped ring fails every one of these (`tests/cases/pnoise_stopped_op.txt`).
All five ring nodes are then held at once, each by its own source at its DC voltage, and `.noise` reads the
short-circuit noise current into each hold in turn, so that no open chain amplifies the other stages' noise. The
check is repeated on the held point.

The phase noise at the offset is

    L(df) = sum over the five nodes of [ g_rms^2 W(f0) + g_dc^2 F(df) ] / (2 (2 pi df)^2)

where W is the thermal and shot part of a node's noise at the ring frequency f0, F the flicker part at the offset
read from the devices' own flicker sources, and g(phase) the ISF in rad/C from charge injected at ten phases.
Flicker enters through the ISF's mean g_dc only, with no clipping. Every device's noise is weighted by the ISF of
the ring node at which `.noise` reads it, so the flicker of the header and footer devices, which enters at the VP
and A rails, is under-weighted and the figure can be low: a rail's noise reaches the ring node only while that
stage's PMOS or NMOS conducts, so it acts on one edge, and the mean of a rail's ISF is not cut by the cancelling
rising and falling edges that make a ring node's g_dc small. The untapped dcell outputs R2 and R3 take the ISF of
R1. The noise is taken at every phase at its mid-rail level, while a real stage is that noisy only while it
switches, so the white part errs high. The bound 10 log(7.33 kT/P (f0/df)^2) of an inverter ring is printed beside
it, with P the ring core's own supply power in the reference transient.

The table below gives the figures at the five corners, code 31, extracted ring core, from
`signoff sim signoff/silringclockgen.toml pnoise --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2` with the
script of commit da4a0ed. The ss_cold run was repeated alone after the rails' limits were set (design failures,
"Phase-noise estimate of the running ring"); the limits change no figure of the other corners.

| corner | f (MHz) | frozen point: ENL, ring nodes, ring core current | L(1 MHz) (dBc/Hz) | flicker share | ring core power (uW) | bound (dBc/Hz) |
|---|---|---|---|---|---|---|
| tt | 596.1 | 1.200 V, 0.582-0.586 V, 207.0 uA | -98.73 | 19.4 % | 183.9 | -102.31 |
| ss_hot | 375.1 | 1.080 V, 0.532-0.534 V, 87.7 uA | -100.11 | 10.5 % | 90.3 | -102.48 |
| ss_cold | 397.6 | 1.080 V, 0.537-0.538 V, 49.4 uA | -102.22 | 9.8 % | 94.3 | -103.34 |
| ff_cold | 843.9 | 1.320 V, 0.625-0.632 V, 419.4 uA | -97.63 | 28.8 % | 335.5 | -102.32 |
| ff_hot | 740.6 | 1.320 V, 0.617-0.626 V, 439.4 uA | -97.43 | 23.1 % | 314.7 | -101.99 |

The stretch row (-88 dBc/Hz at tt) holds with 10.7 dB to spare, and the estimate stays under -88 dBc/Hz at every
corner by at least 9.4 dB (ff_hot). At tt the header devices give 42.1 % of the phase noise, the stage inverters
(P1, N2 and N1) 35.9 %, the footer 15.3 % and the NAND 6.7 %. The header's share grows at the fast corners (48.7 %
at ff_cold, 51.7 % at ff_hot), where the flicker share rises too. The estimate lies 3.6 dB above the bound at tt
and 1.1-4.7 dB above it over the corners. With every ring node held, each node's short-circuit noise at tt is
3.49-3.53 pA/rtHz white at f0 and 7.99-8.23 pA/rtHz flicker at 1 MHz, and the ISF gives g_rms 1.12-1.24e13 rad/C
and g_dc 1.70-2.65e12 rad/C.

The bench costs 180 CPU-seconds at tt, the one corner that CI runs, and 1,006 CPU-seconds at all five corners. The
transient ISF runs take most of it, the operating point and the five noise analyses about 10 s.

### Transient-noise cross-check

`make trnoise` runs the pnoise bench at tt and then `scripts/trnoise.py`. The whole macro in the benches' harness,
code 31, tt, 1.2 V, 27 C, runs with a current source at each of the five ring nodes, sized from the same `.noise` at
the same frozen point. By superposition, which holds while the phase moves little in a period, the white and the
flicker parts run in separate transients, one a core. The white currents are ngspice `trrandom` sources whose
Gaussian value is held for 20 ps (single-sided level 2 sigma^2 TS, 3 % low at 5 GHz), seeded by `setseed 1`. The
flicker currents are PWL waveforms sampled every 1 ns and synthesised with fixed numpy seeds at the level and slope
that `.noise` gives at 0.1 and 1 MHz. A third run without noise gives the numerical floor. Each run's length is a
count of TAP periods after the first 10 ns: 800 in the white run, 1600 in the flicker run and 200 without noise.

For white frequency noise, the period jitter sigma_T sets the phase noise as

    L(df) = f0^3 sigma_T^2 / df^2

which assumes that successive periods are independent and that the offset lies far below f0 and above the flicker
corner. The cycle-to-cycle jitter, 0.988 times sqrt(2) sigma_T, confirms the first assumption. The flicker currents
are slow, so the edges' time error follows the charge Q_n(t) that each source has delivered,
x(t) = -(1 / (2 pi f0)) sum_n g_n Q_n(t). A least-squares fit of the edge times gives each node's up-conversion g_n,
and the flicker part is sum_n g_n^2 F_n(df) / (2 (2 pi df)^2), the estimate's own formula with the transient's g_n in
place of the ISF's mean. The flicker run's accumulated variance grows as the square of the lag (about 432 fs^2 times
m^2 over 1-50 periods), where the white run's grows in proportion to it.

The table below is from `make trnoise` at commit 5a31f95 (`build/trnoise.md`); the figure `doc/plots/trnoise.png`
shows both runs' phase spectra against the estimate.

| figure | transient | ISF estimate |
|---|---|---|
| period jitter rms, white part (floor of 36.3 fs removed) | 719.0 fs | 713.6 fs |
| cycle-to-cycle jitter rms, white part | 1004.9 fs | |
| L(1 MHz), white part | -99.60 dBc/Hz | -99.67 dBc/Hz |
| up-conversion of flicker current at R0 | 1.81e12 rad/C | 1.70e12 rad/C |
| up-conversion of flicker current at R1, R2, R3 | 2.32e12, 2.24e12, 2.23e12 rad/C | 2.65e12 rad/C |
| up-conversion of flicker current at TAP | 2.24e12 rad/C | 2.57e12 rad/C |
| L(1 MHz), flicker part | -106.96 dBc/Hz | -105.84 dBc/Hz |
| L(1 MHz) | -98.87 dBc/Hz | -98.73 dBc/Hz |

The two estimates agree within 0.14 dB, against the 3 dB allowed. The white parts agree within 0.07 dB, and the
white run's own spectrum (1/f^2 fit from 2 to 20 MHz, -100.05 dBc/Hz) and its accumulated variance (-99.75 dBc/Hz)
lie within 0.45 dB of its period jitter. The flicker part comes out 1.1 dB lower in the transient, because the
ISF's mean at R1-R3 and TAP is 12-15 % above the up-conversion that the transient shows. The mean is taken from ten
phases of an ISF whose rms is 4.4 times larger, and ten phases resolve it only to about that. The fit leaves a
residual of 115 fs against the flicker run's 2.35 ps rms time error, and the Welch spectrum of the flicker run,
read at 1 MHz with the sources' slope from three segments, gives -106.08 dBc/Hz. Both runs take the noise of the
frozen mid-rail point at every phase and inject it at the five ring nodes, as the estimate does, so the cross-check
tests the ISF, its sampling and its formula, not the over-estimate of a stage's white noise outside its switching
nor the weighting of the rails' flicker. The period jitter above, from the white run, is therefore an upper
estimate as well. The target took 2,709 CPU-seconds (user and sys) and 24 minutes on two cores, about 180
CPU-seconds of it the pnoise bench.

![phase spectra of the white and flicker runs against the estimate](plots/trnoise.png)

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
planted chain fault rewritten ...") took 2061 s and 12,209 CPU-seconds; the CI run of commit 39a59e1, after the
changes below, 1748 s and 9,696; the CI run named in the README (commit 125266c), with the exact count, the long
holds of `codestep`, the phase noise of the running ring, EN stepped on the clock path and every carry in the
carries bench, 1402 s and 7,693. The same unchanged bench ran 27 % faster in the last run than in the one before it
(`ends`, 2184 against 1584 CPU-s), so the two runs differ by the machine as much as by the benches. CPU-seconds of
each bench from its run folders (first to last file of each run, symbolic links left out, one thread a run, all
eight cores busy; the model bench runs two decks at once, so its figure is below its CPU time):

| bench | runs | first CI run | CI run of 39a59e1 | CI run of the README | budget |
|---|---|---|---|---|---|
| `ends` | 155 | 2906 | 2184 | 1584 | 2800 |
| `carries` | 30 | 2434 | 1538 (five carries) | 1065 (seven carries) | 1200 |
| `model` | 5 | 1504 | 1121 | 911 | 1100 |
| `testmode` | 10 | 986 | 890 | 685 | 900 with tmseq |
| `sweep` | 5 | 782 | 679 | 537 | 1100 |
| `startup` | 15 | 717 | 578 | 433 | 400 |
| `enstep` | 2 | - | - | 404 | 200 |
| `codestep` | 5 | 549 | 490 | 361 (30 ns holds) | 450 |
| `enstop` | 5 | 371 | 354 | 275 | 350 with its fault |
| `tmseq` | 1 | 330 | 265 | 215 | with testmode |
| `flow` | 1 | 286 | 244 | 195 | 650 with the rest |
| `pnoise` | 1 | 300 | 210 | 192 (running ring) | 300 |
| `idle` | 5 | 102 | 94 | 76 | with flow |
| `logic` | 1 | 8 | 7 | 6 | with flow |

Over their shares in the README's run: `enstep` (404 against 200; one run of 164 copies a corner, bound by its 20 ps
steps, which place EN within 2.5 ps of its offset; sizing notes, section 13) and `startup` (433 against 400, a run
of the 200 ns that S3's definition asks); `testmode` with `tmseq` meets its 900 at 900 in this run but took about
1,155 in the CI run of 39a59e1 (with TM falling 5 ns later), and a slow run would put it over again. These are listed in `signoff/pending` (bench_cpu).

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
- `carries`: every carry of bits 3-5, twelve periods a code with the last ten measured, reltol 1e-3, 20 ps steps
  (every carry within 0.004 % of 10 ps at ff_cold, for 40 % less CPU), on the ring core alone with the macro's load
  on its tap (every carry within 0.002 % of the whole macro).
- `codestep`: reltol 1e-3 (overshoot 1.381 against 1.385 %, settling 5.66 ns as before, ss_hot).
- `model`: the macro's sweep at 20 ps steps (err_pct within 0.17 % and edge_err_ns within 0.005 ns of 10 ps), and
  its planted fault aimed at the row model_typ at tt alone.

## 9. Supply and temperature

Run: `make pushing JOBS=2` on commit dc2fe71 (the pushing bench, that is the ends bench's schedule at reltol 1e-4,
at fifteen corners of `benches/pushing.toml`: typical, slow and fast transistors at 1.08, 1.2 and 1.32 V at 27 C and
at 0 and 85 C at 1.2 V; extracted ring core, schematic clock path, no mismatch; 225 CPU-seconds). The table is
recorded in `doc/runs/pushing.md` and printed in the datasheet, section 4.4.

- Pushing is +159 to +163 %/V at tt over codes 0-63, +188 to +189 %/V at ss and +135 to +140 %/V at ff: the starved
  stages run on the supply less the header's and footer's overdrive, so a 10 mV step of the supply moves the ring
  by about 1.6 %, nearly two codes' LSB at code 63. The loop must see a quiet supply or correct it within its
  bandwidth; the supply bench of the drawn macro gives the package's share.
- Drift is -0.085 to -0.129 %/C: over 0-85 C the frequency moves by 7-11 %, which the code's range covers (S1 is
  judged at both temperatures) and which the loop tracks at thermal rates.
- The figures come from short windows: each code's frequency from the two whole TAP periods of its window (the ends
  bench holds each state three periods and measures from the first edge after the change), and the duty cycle from
  the whole CLK_OUT pulses inside the code-63 window, one high and two low pulses at every point (read from the
  runs' waves for tt at 1.2 V, ss at 1.08 V and ff at 1.32 V).
- CLK_OUT's duty cycle at code 63 is 52.8-53.2 % at every point: the divider's Q is symmetric, and the output stage
  rises slower than it falls into the 60 fF pad load (outdrv_edge in `signoff/pending`), so the high phase gains
  about 3 %. It hardly moves with supply or temperature. The alternation of ring periods by the output driver's
  supply current (M7) needs the package and grid in series with VDD, which no bench carries yet.

## 10. Exact test-mode count

S6's figure, |COUNT - f x 160 ns|, lies in [0, 1) for a correct counter and in [0, 2) for one that counts one edge
too many, so it passes such a counter about half the time. The d_cosim wrapper (`rtl/tm_counter_cosim.sv`) therefore
brings out the counter's own count enable, the window after its CKDIV synchroniser (`u_dut.ck_win_sync[1]`, node
WINC), beside the REF-domain window WIN; the counter's logic is unchanged. The counter adds one on each gated CKDIV
rise at which WINC was already high, so the rise that raises WINC is not counted and the rise that lowers it is.
The adc_bridge sees a CKDIV rise at the first time point after its VDD/2 crossing, and WINC moves a few ps to one
time step after the crossing that moved it. `testmode` and `tmseq` therefore count the CKDIV rises whose VDD/2
crossing lies after WINC rises and before it falls, and print count_diff = |COUNT - rises|, `tmseq` the largest of
its four full measurements. A run whose measures fail prints 1000. The rows testmode_count (every corner, codes 0
and 63) and tmseq_count (tt) require 0.

Run: `signoff sim signoff/silringclockgen.toml testmode --samples 0 -j 2` (extracted core, schematic clock path,
counter RTL in d_cosim), 688.6 + 4.4 CPU-seconds for the ten runs on a machine shared with other runs.

| corner | code 0: COUNT, rises, count_err | code 63: COUNT, rises, count_err |
|---|---|---|
| tt | 23, 23, 0.864 | 67, 67, 0.877 |
| ss_hot | 15, 15, 0.362 | 43, 43, 0.264 |
| ss_cold | 16, 16, 0.135 | 45, 45, 0.325 |
| ff_cold | 33, 33, 0.399 | 96, 96, 0.501 |
| ff_hot | 29, 29, 0.776 | 85, 85, 0.365 |

The planted patch `tests/faults/count_result_one_high.patch` loads the result register with the frozen count plus
one. Run once by hand on `testmode` at tt, code 0 (the run folder's deck with the patched counter image), it gave
COUNT 24 against 23 rises: count_diff 1, while count_err read 0.136 and S6 passed. It is not a `[[fault]]` of the
configuration: a fault reruns its row, and one more `tmseq` run (about 210 CPU-seconds here, 265 in CI) does not fit
the run-time budget of `testmode` and `tmseq` (section 8). The wrapper's own Icarus bench
(`tests/cases/tm_counter_cosim_tb.sv`) counts the CKDIV rises that WINC encloses in the same way and fails on the
patched counter (COUNT 65 against 64 rises, which its older check of 64 +-1 passed).

Run time. `testmode` and `tmseq` together were to fall from about 890 + 265 to 900 CPU-seconds. Both runs are held
by their time step over a length that the counter's handshakes fix: 85 ns from TM to the window, the 160 ns window,
and 60 or 80 ns more to DONE. At code 63 the step is at its 20 ps limit throughout (17,227 time points in 340 ns at
tt); 30 ps saved only 8 % of the run (72.1 against 78.3 CPU-s at tt) and moved f_mhz by 0.28 % (423.05 against
424.23 MHz), so the limit stays. Stopping the ring once the count is frozen saved nothing, since the stopped
macro is still stepped at the same limit. What was shortened: TM falls 5 ns after the latest DONE (330 instead of
335 ns; DONE rose at 305 or 325 ns at every corner and code) and each `tmseq` request is held 330 ns in a 350 ns
slot (340 in 360; DONE at most 315 ns after TM at tt). The `testmode` figures are those of the longer runs, since
the runs are alike up to TM's fall. `tmseq` at tt (`signoff sim signoff/silringclockgen.toml tmseq --corner tt
--samples 0 -j 1`) gave failures 0, count_err 0.8646 and count_diff 0 in both the 360 ns and the 350 ns slots, with
the same four counts (23, 24, 24, 24, each equal to its enclosed CKDIV rises), in 208 and 227 CPU-seconds on the
shared machine: the saving of 2.4 % of the run is below the spread between two runs. Measured on this machine,
`testmode` took 693 and `tmseq` 227 CPU-seconds, 920 together, and CI's figures run about 1.3 times this machine's:
the budget of 900 CPU-seconds in CI is not met.

The planted patch run by hand on `tmseq` at tt (the run folder's deck with the patched counter image) gave COUNT 24
against 23 rises in the first measurement (count_err 0.135) and 25 against 24 in the other three (count_err 1.135):
failures 3, count_err and count_diff at their error value 1000.

## 11. Code steps against a long hold

`codestep` now holds every code for 30.37 ns (the first for 40 ns, with the start-up) in the sequence
15, 16, 15, 31, 32, 31, 47, 48, 47, 0, 63, 0: each of 15<->16, 31<->32, 47<->48 and 0<->63 once in each direction,
joined by 15->31, 31->47 and 47->0, which are judged too. `scripts/freq.py codestep` takes each code's period as the
mean of the whole TAP periods in the last 15 ns of its hold, rejects a hold shorter than 30 ns, and judges each change
against the held periods of the code before it and after it. The overshoot is the largest excursion of any period
that ends in the new code's hold outside [T_old, T_new], as a share of the shorter of the two periods, the share that
the loop's resolution of one stage delay bounds; the row's words now say so. Settling is measured against the
held period. Before, each code ran 12.37 or 20.37 ns, its period was the mean of its last two periods, and the
excursion was divided by the longer period.

Run: `signoff sim signoff/silringclockgen.toml codestep --samples 0 -j 2` (extracted core, 20 ps steps), 399
CPU-seconds for the five runs on the shared machine (the old deck took 98 CPU-seconds at tt there, the new one 72
at tt alone). Each change's line in the run's post log gives the excursion in ps and as a share of the interval
too.

| corner | overshoot (% of the shorter period) | worst change | settling (ns) | largest share of the interval |
|---|---|---|---|---|
| tt | 3.157 | 63->0, 37.2 ps | 3.865 | 140 % (48->47, 11.6 ps) |
| ss_hot | 2.188 | 32->31, 56.2 ps | 3.317 | 85 % (48->47, 22.1 ps) |
| ss_cold | 1.187 | 15->16, 38.5 ps | 3.421 | 111 % (48->47, 23.3 ps) |
| ff_cold | 2.624 | 32->31, 30.4 ps | 3.312 | 197 % (48->47, 8.9 ps) |
| ff_hot | 2.574 | 63->0, 24.1 ps | 3.245 | 104 % (48->47, 8.2 ps) |

The 20 ps step was checked once against 10 ps at tt (`--at tstep=10e-12`): the held periods moved by 0.05-0.08 %,
which shifts the phase of every later change, so single changes differ. The overshoot read 3.156 % at 20 ps and
2.863 % at 10 ps (32->31, 46.8 ps, at a phase of 0.11 against 0.06), and the settling 3.865 against 3.293 ns. A
share of the interval cannot be met by a 1-LSB step: the 47<->48 interval is 4.5-26 ps, and single periods stray 8-56 ps
outside the intervals at every corner, far below the loop's resolution of a tenth of the period.

## 12. Every carry at every corner under mismatch

Run: `make carries_all JOBS=2` on commit cb91fd5 (the carries bench, every carry of bits 3-5 with each code held
twelve TAP periods and the last ten measured, 30 fixed-seed mismatch samples at each of the five corners, 150 runs;
extracted ring core with the macro's load on its tap; 70 minutes and 8,380 CPU-seconds on two cores beside other
runs). Every run gave its figures (`build/carries_all.md`). Range of each carry over the 30 samples, in %:

| corner | 7->8 | 15->16 | 23->24 | 31->32 | 39->40 | 47->48 | 55->56 | smallest (sample) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.257-2.850 | 1.791-2.496 | 1.199-1.551 | 2.228-3.020 | 0.714-0.953 | 0.423-0.772 | 0.484-0.676 | 0.423 (26) |
| ss_hot | 3.321-3.973 | 3.185-3.956 | 1.805-2.195 | 3.320-4.224 | 1.124-1.377 | 1.006-1.382 | 0.811-1.008 | 0.811 (21) |
| ss_cold | 2.491-3.141 | 2.420-3.244 | 1.376-1.755 | 2.683-3.659 | 0.884-1.131 | 0.823-1.205 | 0.645-0.835 | 0.645 (21) |
| ff_cold | 2.027-2.586 | 1.457-2.121 | 1.059-1.417 | 2.135-2.847 | 0.608-0.862 | 0.300-0.618 | 0.386-0.596 | 0.300 (26) |
| ff_hot | 2.740-3.334 | 2.123-2.796 | 1.490-1.887 | 2.798-3.490 | 0.892-1.170 | 0.574-0.900 | 0.625-0.835 | 0.574 (26) |

Every carry stays positive in every sample at every corner; the smallest, 0.300 % at 47->48 at ff_cold, is the
corner that the project row carries_mismatch names, and its sample 26 is the same sample as CI's. The largest carry
under mismatch is 4.224 % at 31->32 at ss_hot (sample spread sigma 0.225 %): S2's 4 % is judged without mismatch,
where the steps at ss_hot read 3.77 % at most, but 5 of the 30 samples at ss_hot step by more than 4 % at 31->32
(4.008-4.224 %). The
carries are not tied to one another by the networks' common devices, so the smallest and the largest come from
different samples. Not fixed: a lighter bit 5 would lower 31->32 and lift 63's range less than S1's margin allows.

## 13. EN stepped across the latch

The enable latch (`analog/enlatch.spice`) passes EN to ENL while Q is low and CK is high. It decides twice a CLK_OUT
period: at CK's fall, where it closes after the first half of Q's low phase, and at Q's rise, which ends the short
transparency between CK's rise and Q's rise. The `enstop` bench tries eight coarse EN phases on the whole macro and
never came near either decision (its shortest pulse is 47.2-47.4 % at every corner). Here EN's edge is stepped in
5 ps steps through ±100 ps around both, falling and rising.

### 13.1 The bench on the clock path alone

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

### 13.2 Results on the clock path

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
latch's decision (section 13.4).

The project row `en_step` runs the bench at code 63 at ss_hot and ss_cold in CI: the shortest period is where a cut
of a given length is the largest share of the pulse, and the slow corners have the slowest latch and ENL against
it. Each run costs 215-240 CPU-s at code 63 and about 340 at code 0: about 20 s to read 11,000 transistors, 30 s
for the operating point and the rest for the transient at 20 ps steps at most. Both slow corners together take 455
CPU-s against the 200 that section 8's budget gives them (design failures, "EN stepped across the latch"), and code 0
is run by hand only.

### 13.3 The whole macro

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

### 13.4 Where the latch decides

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
--at code=63 --at land=7.1737e-9,7.8834e-9 --at shift=-300e-12,...,-100e-12` (82 runs).

The `en_step` row therefore steps with its windows 300 ps earlier (`at = {early = [300e-12]}`), 400 to 200 ps before
CK's fall and before Q's rise. Run with the committed deck (`signoff sim signoff/silringclockgen.toml enstep --corner
ss_hot` and `--corner ss_cold`, `--samples 0 --at early=300e-12`), ENL's arrival after the landmark jumps by one latch
window between two adjacent steps in every group before CK's fall: EN falling between 325 and 320 ps before it at
ss_hot and between 335 and 326 ps at ss_cold, EN rising between 264 and 260 ps at ss_hot and over 270 to 250 ps at
ss_cold, where the latch takes longer to resolve. The shortest pulse is 46.94 % at ss_hot and 46.81 % at ss_cold, the
output's duty cycle, and ENL settles within 4.32 and 4.15 ns.
