# Sizing: the frequency plan measured on the first cut

What the architecture's budgets ('Budgets', the frequency plan) asked to be measured in step 1, on the first-cut
transistors: the spread S, the fixed share F, K, the first step, the range f63/f0 at each corner, the VP/A rail
time constant, the disabled current at ff_hot, and the CPU time a ring period costs. Every figure is on the
schematic netlists with estimated wire loads (2 fF a ring node, 8 fF a code line), no mismatch unless said.

## Frequency plan at the five corners

Run: `make sweep` (that is `signoff sim signoff/silringclockgen.toml sweep --samples 0 --out build/sweep`, then
`scripts/plot_sweep.py`), on the networks of commit "Ring networks: wider, longer upper header bits ...". At
ss_hot and ss_cold the bench's post step first stopped (one CLK_OUT period, two edges, in a code's window at
code 1; freq.py then asked for three edges); after the fix in `scripts/freq.py` the post step was run again on
those two runs' own waveforms, so these figures are from the same simulations. K and F come from a fit of each
corner's 64 periods to T = a + b / (K + code) (`scripts/plot_sweep.py`; fit rms 0.4-0.6 %); F = a / T(63).

| corner | f0 (MHz) | f63 (MHz) | range f63/f0 | first step (%) | K (fit) | F at 63 (fit) | smallest step (%) | largest step (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 313.8 | 879.8 | 2.804 | 3.83 | 25.0 | 28.1 % | 0.227 (59→60) | 3.826 (0→1) |
| ss_hot | 205.2 | 563.4 | 2.745 | 3.43 | 25.9 | 26.4 % | 0.343 (59→60) | 3.744 (7→8) |
| ss_cold | 212.8 | 598.2 | 2.811 | 3.53 | 24.5 | 28.5 % | 0.516 (59→60) | 3.531 (0→1) |
| ff_cold | 434.8 | 1235.5 | 2.842 | 3.89 | 24.9 | 27.0 % | 0.114 (55→56) | 3.890 (0→1) |
| ff_hot | 389.1 | 1097.9 | 2.822 | 3.57 | 26.3 | 22.9 % | 0.147 (59→60) | 3.568 (0→1) |

Frequencies are the ring's (TAP, checked against twice CLK_OUT within 0.1 % in every code's window).
The curves are in `docs/plots/sweep.png`, the table of every code in `docs/plots/sweep.csv`.

**Spread S = f(ff_cold) / f(ss_hot)** (ss_hot is the slowest corner): 2.118 at code 0, 2.193 at code 63, 2.193 at
most over the 64 codes.

**Go/no-go: S ≤ 2.3 is met (S = 2.19), so the plan goes on.** The fixed share F is not: 23-28 % against the
15 % budget, so the range is 2.75-2.84 against the plan's 3.06. S1 still closes, but without the plan's margins: it asks
for a range above (520/440) × S = 2.59 with no margin, and (546/418) × S = 2.86 with the plan's 5 % margins. What is left of the margins at nominal: f0 at ff_cold 434.8 MHz against 440 (1.2 %), f63 at ss_hot 563.4 MHz
against 520 (8.3 %). Neither the starved NAND nor node capacitance had to be tried to pass the go/no-go: the NAND
carries the networks from the first cut (R7), and node capacitance is the wide P1/N2 of each cell (8 um / 3 um),
which set F: separate MOS node capacitors gave F of 29-36 % (docs/failures.md).

Under mismatch (`signoff sim signoff/silringclockgen.toml ends --corner ff_cold --samples 30`, build/lead13) f0 at
ff_cold spans 429.8 to 439.9 MHz over the 30 fixed seeds: S1's mismatch row holds with 0.1 MHz to spare. That is
the thinnest figure of the design, and the first thing step 2 has to widen (a lower F, or K and the first step
traded at ff_cold, where the first step is 3.89 % against 4 %).

## Rail time constant at VP and A

Estimated by hand on the first-cut networks (R_net from `sizing/gon.csv`, channel charge from `sizing/cgate.csv`):
about 66 ps at code 0 and 32 ps at code 63, against the 0.5 ns budget (R5). Measured through its effect: the
`startup` bench (EN edge of 100 ps, 220 ns run) finds every CLK_OUT period from 20 ns on within 0.01 % of the final
one at every corner and at codes 0, 31 and 63 (`signoff sim ... startup --corner ...` on the first-cut networks);
the first TAP edge comes 1.3-2.9 ns after EN. On the final networks, in the CI run (`bash .ci/run` on a fresh clone
of commit "freq.py: one whole CLK_OUT period ..."), the worst is 0.014 % at ff_cold, code 63 (S3: 1 %).

## Disabled current

The `idle` bench in the CI run above (final networks): 153.6 nA at ff_hot (1.32 V, 85 C), 10.6 nA at ff_cold,
2.9 nA at tt, 2.4 nA at ss_hot, 0.3 nA at ss_cold, against 200 nA (S5) and the plan's 150 nA budget, which is
missed by 3.6 nA. (`signoff sim ... idle --corner ff_hot` on the first-cut networks gave 151.0 nA.) Of the 151 nA, about 130 nA is the
ring core (two off 8 um P1 devices at ~4.7 nA/um, N2 and the NAND's 6 um enable device), 21 nA the clock buffer,
divider and output driver (scratch benches of each block).

## CPU time a ring period

From the `make sweep` runs above (one thread each, 5 runs side by side with 3 to 5 other ngspice runs on 8 cores;
10 ps step): 0.40 s a ring period at tt, 0.59 at ss_hot, 0.57 at ss_cold, 0.32 at ff_cold, 0.35 at ff_hot, for
the whole analog macro (~200 devices). The ring core alone cost 0.23 s (20 ps step) to 0.35 s (10 ps) at tt. The
`testmode` bench, with the counter in d_cosim, costs about twice as much per simulated ns (its XSPICE events cut
the step at every TAP and CKDIV edge): about 10 minutes a run at tt.

The whole CI run above took 2442 s (41 minutes) on 8 cores, against the 60-minute budget (R10); signoff's spec
check, 394 simulations (155 `ends`, 150 `carry`, 15 `startup`, 10 `testmode`, 5 `sweep`, 5 `idle`, 1 `pnoise`),
took 2436 s of it. On a 2-core machine the same run would take about four times as long, over CI's 120-minute
limit; the mismatch runs (305 of the 394) are most of the cost.
