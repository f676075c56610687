# Design failures: test-mode counter and its benches

Each failure in three lines: what failed, why, what fixed it. The run that showed it is named with it.

- **The wrapper's own RTL bench left DONE unknown after RST_N** (`tests/cases/tm_counter_cosim_tb.sv`, first run).
  TM was declared with the value 0, which Icarus sets without an event, so the reset TM & RST_N never fell and its
  flops stayed x. The bench now starts TM and RST_N unknown and sets them at time 0, as a power-up does.
- **One testmode run took 226 CPU-s** (tt, code 63, Gear, reltol 1e-4, 20 ps, 355 ns; the budget allows about 70).
  Any XSPICE instance, even one adc_bridge whose inputs never switch, raised the time points of 100 ns of the macro
  from 6,522 to 17,037 under Gear, and the largest step was not the limit (5 ps: 247 CPU-s). Fixed with
  trapezoidal integration at reltol 1e-3 and 20 ps in the two counter decks: 77-90 CPU-s. Against Gear at 2 ps
  (612 CPU-s), f_mhz is 0.24 % low and count_err 0.17 count high; Gear at reltol 1e-3 was 0.73 % low.
- **DONE read 10 ps after TM fell was still high** (testmode at tt, code 63, 15 ps step). The adc_bridge sees a
  crossing only at the first time point after it, up to one step late, and DONE follows from there. The benches
  read DONE 200 ps after each TM edge, still far inside a REF cycle.
- **tmseq found COUNT cleared 5 ns after the last TM fall** (tmseq at tt, code 0, first run). The requests are
  retimed by CKDIV, so TM fell up to a CKDIV period (6.4 ns) after its request, past the closing RST_N pulse 10 ns
  after it. The RST_N pulse now comes 25 ns after the last request.
