# silringclockgen

A digitally controlled ring oscillator hard macro on IHP SG13G2 (sg13_lv devices, hand-written SPICE) for the
all-digital PLL of a duty-cycled wearable biosignal chip. A 6-bit code spans 480 MHz at every corner with no trim
(ring frequency; the pad sees ring ÷ 2), the ring starts within nanoseconds of EN, and a test-mode counter lets the
production tester read the frequency. Supply 1.08–1.32 V, 0–85 °C.

**State: the ring core and the open stage chain (the model's characterisation cell) are drawn, checked and
extracted; the rest of the analog macro is schematic with estimated wire loads. Not signed off.** The sign-off ends SIGNOFF OPEN: what is not met or not built yet is in
`signoff/pending`, each row with its reason.

## Block diagram

```
 CODE[5:0] ─► codein (D = CODE·ENL) ─┬─► D[5:0]  → footers (NMOS) of all five stages
                                     └─► codeinv ─► DB[5:0] → headers (PMOS)
 EN ─► enlatch (passes EN while Q low, CK high) ─► ENL
 ENL ─► nand_en ─► dcell ─► dcell ─► dcell ─► dcell ─┬──► TAP         ring_core (drawn)
          ▲                                          │
          └──────────────────────────────────────────┘
 TAP ─► clkbuf ─► CK ─► tspc_div2 (reset while ENL = 0) ─► Q ─► outdrv (gated by ENL) ─► CLK_OUT (pad), CKDIV
 RST_N, TM, REF_CLK, CKDIV ─► tm_counter (SystemVerilog, glitch-free clock gate) ─► COUNT[9:0], DONE
```

Each stage is a three-transistor XNOR cell with its grounded input on the footer, a binary-weighted NMOS footer and
PMOS header (one device a weight, plus an always-on device), so frequency rises monotonically with the code. The
NAND that closes the ring carries the same networks. EN is taken once, in a latch that lets it through only while
the divider output Q is low and CK is high: a stop waits for the end of a Q-high pulse (at most one more than the
present one), and no EN edge cuts a pulse on CLK_OUT or CKDIV.

## Pins

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08–1.32 V |
| EN | in | 1 runs the ring; 0 stops it at the end of a whole CLK_OUT pulse (the present one, or the next when EN falls late in a low phase), with every code switch off and the divider in reset |
| CODE[5:0] | in | binary code, 63 fastest; may change at any time |
| CLK_OUT | out | ring ÷ 2 to the pad (bench load 60 fF) |
| CKDIV | out | ring ÷ 2 to the counter's clock pin (15 fF) |
| RST_N | in | power-on reset of the counter, active low, asynchronous; clears COUNT too |
| TM, REF_CLK | in | test mode; 50 MHz tester reference |
| COUNT[9:0], DONE | out | the counter's last result (held after TM falls) and its flag |

## Results

All figures below but the stage chain's are from the CI run of commit "Sweep plot and table from make layout's sweep on the extracted
core" (`bash .ci/run` on a fresh clone with an empty HOME, that is `make test`: pytest, `signoff run
signoff/ring_core.toml`, `signoff run signoff/silringclockgen.toml`; 1582 s on 8 cores, 9769 CPU-seconds). The
ring core is simulated from its extracted layout (capacitance only); the clock buffer, enable latch, divider and
output driver are schematics with estimated wire loads, which is why signoff labels each row "met on the
schematic". Every corner unless the row names fewer.

| id | row | limit | worst | where | state |
|---|---|---|---|---|---|
| S1 | ring frequency at code 0 | ≤ 440 MHz | 420.0 MHz | ff_cold | met, 4.5 % to spare |
| S1 | ring frequency at code 63 | ≥ 520 MHz | 540.1 MHz | ss_hot | met, 3.9 % to spare |
| S1 | code 0, 30 mismatch samples a corner | ≤ 440 MHz | 424.7 MHz | ff_cold, sample 27 | met, 3.5 % to spare |
| S1 | code 63, 30 mismatch samples a corner | ≥ 520 MHz | 537.0 MHz | ss_hot, sample 11 | met, 3.3 % to spare |
| S1 at typical | codes 0 and 63 at tt | ≤ 440 / ≥ 520 MHz | 299.1 / 858.8 MHz | tt | met |
| S2 | smallest step over 64 codes | ≥ 0 % | 0.096 % | ff_cold (55→56) | met |
| S2 | largest step over 64 codes | ≤ 4 % | 3.895 % | ff_cold (0→1) | met |
| S3 | start-up error, codes 0, 31, 63 | ≤ 1 % | 0.0031 % | ff_cold, code 63 | met |
| S4 | power at the code nearest 480 MHz (code 18) | ≤ 200 µW | 199.55 µW | tt | met, 0.2 % to spare |
| S5 | disabled supply current | ≤ 200 nA | 182.6 nA | ff_hot | met |
| S6 | test-mode count error, codes 0 and 63 | ≤ 1 count | 0.822 count | ss_hot, code 63 | met |
| S7 | model against extracted transistors, all 64 codes | ≤ 3 % | 2.38 % | ff_cold, code 0 | met at tt (1.28 %), ss_hot (1.30 %) and ff_cold; model bench by hand, ss_cold and ff_hot not run |
| S8 | counter bench failures, reset test | 0, 0 bits | — | — | not built (a directed RTL bench runs in pytest) |
| S9 | counter at 700 MHz, routed | slack ≥ 0, 0 violations | — | — | not built |
| stretch | phase noise at 1 MHz, estimate | ≤ −88 dBc/Hz | −101.7 dBc/Hz | tt, code 31 | met (estimate) |
| project | CLK_OUT at code 63 | ≤ 680 MHz | 612.3 MHz | ff_cold | met |
| project | steps 15→16 and 31→32, 30 mismatch samples a corner | ≥ 0 % | 1.263 % | ff_cold, sample 24 | met |
| project | shortest CLK_OUT or CKDIV pulse over EN edges at eight phases | ≥ 40 % | 47.2 % | ss_cold | met |
| project | period outside the two codes' interval after a code change | ≤ 5 % | 2.30 % | ss_hot | met |
| project | settling to 0.1 % after a code change | ≤ 10 ns | 4.47 ns | ss_hot | met |
| project | counter entered at four CKDIV phases, an abort, RST_N (tt) | 0 failures, ≤ 1 count | 0, 0.076 count | tt | met |
| project | model's first CLK_OUT edge after EN and last edge of a stop, codes 0, 63, 31 | ≤ 0.1 ns | 0.302 ns | ss_hot, code 31 | missed (0.161 ns at tt; the model's first ring period runs at settled delays) |
| ring_core | core alone at code 63, extracted (its own configuration); DRC, LVS, extraction | ≥ 520 MHz | 545.0 MHz | ss_hot | SIGNOFF PASS |
| ring_core | open stage chain, the five positions' rise and fall delays summed at code 63, extracted; DRC, LVS, extraction | ≤ 1923 ps | 1837.4 ps | ss_hot | SIGNOFF PASS |

The stage chain's row is from `signoff run signoff/ring_core.toml -j 2` on the commit that drew the chain (the
whole sign-off of the core and the chain: SIGNOFF PASS, 117 CPU-seconds against 43 for the core alone).

The S7 and model-edge figures come from `signoff sim signoff/silringclockgen.toml model --corner CORNER -j 1`
on the drawn and extracted stage chain and core (after the CI run above); the model's planted fault, the chain's
dcell1 drawn with its N2 at an eighth of its width, gives 7.32 % at tt.

The thinnest figure is S4: 199.55 µW at tt, of which the ring core takes 148 µW and the output driver 34 µW. The
3 % margins that the frequency plan keeps at both ends of S1 under mismatch hold at every corner. Outside CI, at
the crossings of process and supply (`signoff/crossings.toml`, by hand), S2 misses at fs, 1.32 V, 0 C: the step
47→48 is −0.074 % and the first step 4.16 %; every other row holds there (`doc/sizing.md`, section 5, and
`signoff/pending`).

The frequency plan at each corner, the margins under mismatch, the drawn core's wiring, the crossings of process
and supply, and the phase-noise estimate beside its bound are in `doc/sizing.md`; every design failure met on the
way is in `doc/failures.md`, and the design review's findings with what covers each in `doc/design_review.rst`.

## Run time

CI must finish inside 30 minutes on 8 cores and 10,800 CPU-seconds, so that a 2-core machine finishes inside CI's
120 minutes; `.ci/run` prints both. The CI run above took 1582 s and 9769 CPU-seconds. The runs of each bench,
summed from their run folders (one thread a run, all eight cores busy):

| bench | runs | CPU-s |
|---|---|---|
| `ends` (S1, carries, f_out63; 30 mismatch samples at every corner) | 155 | 4584 |
| `startup` (S3, codes 0, 31, 63) | 15 | 1448 |
| `sweep` (S2, S4) | 5 | 1197 |
| `testmode` (S6, codes 0 and 63) | 10 | 865 |
| `codestep` | 5 | 524 |
| `tmseq` | 1 | 388 |
| `enstop`, and again under its planted fault | 5 + 5 | 340 + about 90 |
| `pnoise` | 1 | 184 |
| `idle` (S5) | 5 | 84 |
| `ring_core` sign-off (drc, lvs, pex, three core runs, the planted layout fault), pytest, the GDS | | about 150 |
| the open stage chain in that sign-off (drc, lvs, pex, three `chain_period` runs) | 3 | about 75 |

## On a fresh machine

    make typ CODE=31     # the whole macro at 1.2 V, 27 C: frequency, supply current, start-up
    make test            # pytest, the drawn core's sign-off, the macro's sign-off, the open items (what CI runs)

Other commands: `make sweep` (all 64 codes at every corner, `doc/plots/sweep.png` and `doc/plots/sweep.csv`),
`make layout` (draws the ring core and the open stage chain, runs the kit's KLayout DRC and LVS and the
project's latch-up and wide-metal measure on each, extracts their capacitance and runs the sweep on the core),
`make layout_plot` (`doc/plots/layout.png`, both drawn cells from their GDS), `make testmode TM=1 CODE=40` (the counter in
ngspice with d_cosim against the transistors), `make tmseq` (the counter entered at four CKDIV phases and
aborted), `make model` (the stage chain and the enable replica at every corner, and the model's table of each,
`model/tables/CORNER.tbl`). `make datasheet` is not built yet and says so.

## Tools the project needs

- **signoff**, the project's sign-off (`signoff run signoff/silringclockgen.toml`, and
  `signoff run signoff/ring_core.toml` for the drawn core). Its last line is the verdict: only **SIGNOFF PASS**
  is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the kit's OSDI models, Icarus Verilog (d_cosim), Yosys, KLayout with its Python module, Magic
  and netgen (signoff's extraction), Python 3 with numpy, pytest, matplotlib and gdstk.
- The kit at `$PDK_ROOT/ihp-sg13g2`.

## Tree

| folder | holds |
|---|---|
| `analog/` | one block a file; `silringclockgen.spice` is the analog top |
| `rtl/` | the test-mode counter and its d_cosim wrapper |
| `benches/` | one ngspice deck a bench; `harness.spice` is the macro with its pin drivers and loads |
| `layout/` | `ring_core.py` (gdstk) draws the core and the open stage chain; `rules.py` measures latch-up and wide-metal spacing |
| `scripts/` | `freq.py` (frequency, steps, start-up, power, pulses from waveforms), `gmid.py` (sizing tables), `pnoise.py`, `plot_sweep.py`, `plot_layout.py` |
| `sizing/` | the tables that `scripts/gmid.py` writes |
| `model/` | the real-number model, `stage_tables.py` that makes its tables, and the tables of each corner |
| `signoff/` | the configurations, the locked limits copy, `pending` |
| `tests/` | pytest; `cases/` written here, `faults/` the planted faults |
| `doc/` | sizing, design review table, failures, plots |
