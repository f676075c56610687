# Review table

Each finding of the plan's design review (the design-review page, findings R1–R12) and of the second review
(issue 4, cases 1 and 2), with what the project does about it and the bench or test that covers it, or the step
that will. "Covers" means the bench runs the failing case the finding names; where it runs only part of it, the
row says which part.

| finding | what the project does | covered by | state |
|---|---|---|---|
| R1 header and footer open at different times on a code change | `codein` buffers every bit inside the macro, with D and DB drivers sized to each line's gate load (`analog/codein.spice`, `analog/codeinv.spice`; rescaled when the upper bits were widened for case 1) | the `codestep` bench (31↔32, 15↔16, 47↔48, 0↔63 at several ring phases, every corner; overshoot_pct, settle_ns) | fix built; bench not built yet (step 2, in `signoff/pending`) |
| R2 counter clock gated by an AND with the asynchronous TM | latch-based glitch-free gate on CKDIV in `rtl/tm_counter.sv` (behaviour of sg13g2_lgcp_1) | `testmode` bench enters TM at several CKDIV phases and judges a measurement after an abort (S6); `tests/test_counter_rtl.py` | built; the full `logic` bench is step 3 |
| R3 counter had no reset; clocks absent when one is needed | TM = 0 resets both domains asynchronously, release synchronised in each; window opens after the CKDIV side leaves reset; time-out gives COUNT = 0 with DONE | `tests/test_counter_rtl.py` (abort, re-entry, dead CKDIV, DONE falls with TM); random start state and the rest in the `logic` bench | partly covered; `logic` bench is step 3 |
| R4 model's start-up and stop never checked | the `startup` bench prints first_edge_ns | `startup`; the `model` bench with edge_err_ns | startup built; model is step 3 |
| R5 identical parallel units make slow supply rails | each binary weight is one device weighted by length at or near minimum width | `startup` at every corner, codes 0, 31, 63 (S3); rail time constant in `docs/sizing.md` | built |
| R6 disabled-current budget at room temperature, no gate current | code switches off while EN = 0, small exposed off width, wide output devices behind EN | `idle` at every corner, held 5 µs after a run (S5) | built |
| R7 fixed-delay share below its floor | F budgeted at 15 %, K 25–26, go/no-go S ≤ 2.3 | `sweep` at five corners; S, F, K and the range in `docs/sizing.md` | built |
| R8 model tables could not come from extracted transistors | the layout script will draw an open stage chain for the `stage` bench | `stage` and `model` on extracted netlists | step 2–3 (in `signoff/pending`) |
| R9 nothing tied CLK_OUT to the ring or kept it under 700 MHz | every frequency bench measures TAP and CLK_OUT and fails its run when they differ by more than 0.1 % (`scripts/freq.py`, `agree`); project row `f_out63` ≤ 680 MHz | `ends`, `sweep`, `carry`, `startup`, `testmode`; `tests/test_freq.py` (a divider that drops an edge) | built |
| R10 benches would not fit CI time | few devices, one continuous transient per corner with the code stepped | CI duration in the closing note | built |
| R11 mismatch of `m` copies drawn wrongly for narrow devices | no `m` copies where mismatch matters; each weight its own instance | mismatch rows of `ends` (S1) and `carry` | built on schematic; extracted comparison is step 2 |
| R12 divider's dynamic nodes float while disabled | the divider's reset (RB = EN) drives every internal node | `idle` at every corner (S5) | built |
| case 1 (issue 4) mismatch can make the 31→32 step negative | it did: -0.029 % in one of 30 samples at tt on the first cut. Header bits 3-5 and footer bit 3 widened with their lengths scaled (sigma of the 31→32 step 0.56 → 0.28 %); project row `carry_mismatch`: steps 15→16 and 31→32 stay positive over 30 mismatch samples at every corner | `carry` bench | fixed |
| case 2 (issue 4) COUNT held after a measurement yet reset by TM = 0 | the plan's two tables disagreed; the RTL follows the ports table: TM = 0 resets the control logic, the CKDIV-side counter and DONE, not the COUNT result register, which changes only when a measurement completes (or is cleared by a time-out) | `tests/test_counter_rtl.py` and the `testmode` bench read COUNT 30 ns after TM falls | fixed |
