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

Schematic netlists with estimated wire loads, no mismatch unless said; each figure names the run that made it
(`signoff sim signoff/silringclockgen.toml BENCH --corner C --samples 0`, and `signoff run` for the table that CI
prints). RESULTS_TABLE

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
