# silringclockgen

A digitally controlled ring oscillator hard macro on IHP SG13G2 (sg13_lv devices, hand-written SPICE) for the
all-digital PLL of a duty-cycled wearable biosignal chip. A 6-bit code spans 480 MHz at every corner with no trim
(ring frequency; the pad sees ring ÷ 2), the ring starts within nanoseconds of EN, and a test-mode counter lets the
production tester read the frequency. Supply 1.08–1.32 V, 0–85 °C.

**State: first cut (schematic, estimated wire loads), not signed off.** The sign-off ends SIGNOFF OPEN: what is not
met or not built yet is in `signoff/pending`, each row with its reason.

## Block diagram

```
 CODE[5:0] ─► codein (D = CODE·EN) ─┬─► D[5:0]  → footers (NMOS) of all five stages
                                    └─► codeinv ─► DB[5:0] → headers (PMOS)
 EN ──┬──► nand_en ─► dcell ─► dcell ─► dcell ─► dcell ─┬──► TAP            ring_core
      │       ▲                                         │
      │       └─────────────────────────────────────────┘
      │   TAP ─► clkbuf ─► CK ─► tspc_div2 (reset while EN = 0) ─► Q ─► outdrv ─► CLK_OUT (pad), CKDIV
 TM, REF_CLK, CKDIV ─► tm_counter (SystemVerilog, glitch-free clock gate) ─► COUNT[9:0], DONE
```

Each stage is a three-transistor XNOR cell with its grounded input on the footer, a binary-weighted NMOS footer and
PMOS header (one device a weight, plus an always-on device), so frequency rises monotonically with the code. The
NAND that closes the ring carries the same networks.

## Pins

| pin | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 1.08–1.32 V |
| EN | in | 1 runs the ring; 0 stops it with every code switch off and the divider in reset |
| CODE[5:0] | in | binary code, 63 fastest; may change at any time |
| CLK_OUT | out | ring ÷ 2 to the pad (bench load 60 fF) |
| CKDIV | out | ring ÷ 2 to the counter's clock pin (15 fF) |
| TM, REF_CLK | in | test mode; 50 MHz tester reference |
| COUNT[9:0], DONE | out | the counter's last result (held after TM falls) and its flag |

## Results

Schematic netlists with estimated wire loads (the core is not drawn yet). Run: the CI run of commit
"freq.py: one whole CLK_OUT period suffices at the slow corners ..." (`bash .ci/run` on a fresh clone, that is
`signoff run signoff/silringclockgen.toml`; 41 minutes on 8 cores), every corner unless the row names fewer.

| id | row | limit | worst | where | state |
|---|---|---|---|---|---|
| S1 | ring frequency at code 0 | ≤ 440 MHz | 434.8 MHz | ff_cold | met (schematic) |
| S1 | ring frequency at code 63 | ≥ 520 MHz | 563.4 MHz | ss_hot | met (schematic) |
| S1 | code 0, 30 mismatch samples a corner | ≤ 440 MHz | 439.9 MHz | ff_cold, sample 28 | met (schematic), 0.1 MHz to spare |
| S1 | code 63, 30 mismatch samples a corner | ≥ 520 MHz | 559.5 MHz | ss_hot, sample 12 | met (schematic) |
| S2 | smallest step over 64 codes | ≥ 0 % | 0.114 % | ff_cold | met (schematic) |
| S2 | largest step over 64 codes | ≤ 4 % | 3.890 % | ff_cold | met (schematic) |
| S3 | start-up error, codes 0, 31, 63 | ≤ 1 % | 0.014 % | ff_cold, code 63 | met |
| S4 | power at the code nearest 480 MHz (code 16) | ≤ 200 µW | 178.2 µW | tt | met |
| S5 | disabled supply current | ≤ 200 nA | 153.6 nA | ff_hot | met |
| S6 | test-mode count error, codes 0 and 63 | ≤ 1 count | 0.974 count | ff_hot, code 63 | met (the ±1 of sampling) |
| S7 | model against extracted transistors | ≤ 3 % | — | — | not built (step 3) |
| S8 | counter bench failures | 0 | — | — | not built (step 3); a directed RTL bench runs in pytest |
| S9 | counter at 700 MHz, routed | slack ≥ 0, 0 violations | — | — | not built (step 3) |
| stretch | phase noise at 1 MHz, estimate | ≤ −88 dBc/Hz | −102.0 dBc/Hz | tt, code 31 | met (estimate, schematic) |
| project (R9) | CLK_OUT at code 63 | ≤ 680 MHz | 617.8 MHz | ff_cold | met |
| project (case 1) | steps 15→16 and 31→32, 30 mismatch samples a corner | ≥ 0 % | 1.329 % | ff_cold, sample 29 | met |

The range at each corner, the spread and the go/no-go of the frequency plan are in `docs/sizing.md`.

## On a fresh machine

    make typ CODE=31     # the whole macro at 1.2 V, 27 C: frequency, supply current, start-up
    make test            # pytest, then the sign-off, then the open items (what CI runs)

Other commands: `make sweep` (all 64 codes at every corner: `build/sweep.csv`, `docs/plots/sweep.png`),
`make testmode TM=1 CODE=40` (the counter in ngspice with d_cosim against the transistors). `make layout` and
`make datasheet` come in a later step and say so.

## Tools the project needs

- **signoff**, the project's sign-off (`signoff run signoff/silringclockgen.toml`). Its last line is the verdict:
  only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the kit's OSDI models, Icarus Verilog (d_cosim), Yosys, Python 3 with numpy, pytest, matplotlib.
- The kit at `$PDK_ROOT/ihp-sg13g2`.

## Tree

| folder | holds |
|---|---|
| `analog/` | one block a file; `silringclockgen.spice` is the analog top |
| `rtl/` | the test-mode counter and its d_cosim wrapper |
| `benches/` | one ngspice deck a bench; `harness.spice` is the macro with its loads |
| `scripts/` | `freq.py` (frequency, start-up, power from waveforms), `gmid.py` (sizing tables), `pnoise.py`, `plot_sweep.py` |
| `sizing/` | the tables that `scripts/gmid.py` writes |
| `signoff/` | the configuration, the locked limits copy, `pending` |
| `tests/` | pytest; `cases/` written here |
| `docs/` | sizing, review table, failures, plots |
