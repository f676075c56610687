# Design failures: test-mode counter and its benches

Each failure in three lines: what failed, why, what fixed it. The run that showed it is named with it.

- **The wrapper's own RTL bench left DONE unknown after RST_N** (`tests/cases/tm_counter_cosim_tb.sv`, first run).
  TM was declared with the value 0, which Icarus sets without an event, so the combined reset TM & RST_N never
  fell and its flops stayed x. The bench now starts TM and RST_N unknown and sets them at time 0, as a real
  power-up and d_cosim's first input event do; the counter itself was right.
- **One testmode run took 226 CPU-s at tt, code 63** (`signoff sim ... testmode --corner tt --at code=63`, Gear,
  20 ps, 355 ns). Any XSPICE instance, even one adc_bridge whose inputs never switch, raised the accepted time
  points of the same 100 ns of the macro from 6,522 to 17,037 under Gear. The largest step was not the limit
  (5 ps cost 247 CPU-s). Trapezoidal integration in the two counter decks cut the points to 11,375.
