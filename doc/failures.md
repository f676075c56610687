# Design failures

Each failure met while designing, in three lines: what failed, why, what fixed it. The run that showed it is
named with it.

## Ring core (first cut, schematic; scratch benches of the ring alone, TAP loaded by a minimum inverter)

- **One long minimum-width switch per bit broke monotonicity.** With the LSB header device 0.15/10 um and ~10 fF
  nodes, code 1 ran 40 % faster than code 0 and 31->32 fell by 30 %. Each switch's channel charge sits on VP or A
  and shares into OUT at every edge; its effective capacitance grows with W, not L, so every bit added about the
  same speed-up whatever its weight (an ideal 672 kOhm resistor in place of the LSB gave the expected +3.3 %).
  Fixed with shorter switches (LSB 3.9 um), wide P1/N2 (8 um / 3 um) for node capacitance, and each bit's length
  trimmed in the ring at tt.
- **A series weight device or charge-dummy MOS capacitors made VP a charge reservoir.** A short switch with an
  always-on series weight device gave a range f63/f0 of 1.34; complementary dummy capacitors raised f0 2.5x and kept
  the per-bit pattern. Both carry constant channel charge on the rail. Dropped.
- **Separate MOS node capacitors gave a fixed-delay share F of 29-36 %:** they add capacitance without drive.
  Replaced by wider P1/N2, whose gates are the node capacitance (F 25 %, at more power).
- **K = 24 gave a 4.2 % first step** at tt and ff_cold, over the 4 % limit: back to K = 26 (3.76 % / 3.82 %).
- **The 31->32 step went negative under mismatch** (`signoff sim ... carry --corner tt --samples 30`, schematic):
  -0.029 % in sample 28 (sigma 0.56 %). The upper header bits (0.6/0.141 um and smaller) had too much relative width
  error and threshold mismatch for a 1 LSB step. Fixed by widening header bits 3-5 to 0.3/0.6/1.2 um and footer bit
  3 to 0.3 um with their lengths scaled up (sigma 0.28 %, smallest 31->32 step 1.49 % over the same 30 seeds, on a
  deck of the carry bench's codes only), after the three attempts below.
- **Matching each f(2^k) to the first cut left bit 3 light:** the bigger off switches add drain capacitance on VP
  and A, which raised f0 by 1 %, so bit 3 ended 0.5 LSB light (7->8 1.1 % at tt). Fixed by trimming each bit so that
  f(2^k) sits midway between f(2^k - 1) and f(2^k + 1).
- **Long upper header bits (L ~0.5 um) inverted the corner tracking:** heavy at ss and light at ff (47->48
  -0.07 % at ff_cold), where the short first cut was the opposite. Fixed with L ~0.3 um, between the two.
- **Trimming bits 3-5 exactly binary at tt put the slow corner over 4 %:** with header bits 0.3/0.375, 0.6/0.309,
  1.2/0.279 um the ring was monotonic, but 7->8 at ss_hot was 4.29 % and 15->16 4.02 %. Fixed by lengthening them to
  0.391/0.321/0.285 um, about 0.2-0.3 LSB under binary at tt, so the spread over corners stays under 4 %.
- **Widening header bits 1 and 2 to 0.3 um broke the 47->48 carry:** bit 4's weight then depended on whether bit 5
  was on (47->48 negative at tt and ff). Dropped.
- **The wider upper bits loaded the code lines more** (DB5 line 12 -> 24 fF): the inverters of codeinv bits 3-5 and
  the D3 driver of codein were scaled with their new loads, to keep D and DB within a stage delay (R1); the
  codestep bench that checks R1 is not built yet.

## Clock path (first cut; chain clkbuf -> tspc_div2 -> outdrv driven by a soft ideal ramp)

- **Q runt when the reset was released just before a CK edge.** With a plain inverter making the reset from RB,
  releasing RB within ~5 ps before a CK rising edge gave a Q runt (ss_hot) or a mid-rail QB and a skipped edge
  (ff_cold, 1.4 GHz): Y was half precharged at the evaluating edge, and TSPC nodes do not regenerate. Fixed with a
  small static release latch that lets the reset go only while CK is high, where the reset state is a held state.
- **CKDIV rose slower than CLK_OUT** (346 ps at ss_hot with a 0.6 um pull-up): its stage was sized by load ratio
  and forgot the drain junction. Fixed at 1.0/0.4 um (245 ps).

## Test-mode counter and its bench (d_cosim with Icarus)

- **No output came back from d_cosim:** ngspice maps a vector's bits most significant first, so the first node of
  the instance's list is din[2] / dout[11], and the lists were reversed. Fixed by listing the nodes MSB first.
- **Every Verilog 1 arrived in ngspice as UNKNOWN:** this ngspice's Icarus shim hands a 1 and an x over alike, so
  the counter's power-up x values read as 1s. Fixed: the wrapper sends `=== 1'b1` for every output (x leaves as 0)
  and the DAC bridge maps UNKNOWN to high.
- **d_cosim delayed its outputs by 1 ns** (its own `delay` parameter, 1 ns by default): set to 1 ps like the
  bridges. Relative `sim_args` paths are lower-cased by ngspice: the bench names the image as `$ROOT/...`, which
  signoff links into the run folder.
- **Fixed TM time offsets bunched up in CKDIV phase** (0.14 / 0.08 / 0.01 / 0.95 at 240 MHz): fixed by retiming the
  TM requests with XSPICE flops clocked by CKDIV, its complement and TAP's falls.
- **The bench took 20 minutes a run at a 5 ps step** (tt, whole macro, 2.4 us): the step is the transient's
  largest. Raised to 20 ps (see the run time in `docs/sizing.md`).

## Benches and scripts

- **freq.py test case mislabelled** (tests/test_freq.py, first run): the jittered case expected a 500 MHz ring;
  the generator toggles TAP every 2 ns, a 250 MHz ring. The test's expectation was wrong, not freq.py; the case
  now says what it holds and the test expects 250 MHz.
- **pnoise.py stopped on a moved last edge** (pnoise bench on a stand-in ring, tt): an injected charge pushed the
  run's last TAP edge past its end, and the script took the edge-count change for an oversized charge. It now
  compares the edges that both runs have, and stops only when an injection moves TAP by a quarter period.
- **The sweep's post step stopped at the slow corners** (`make sweep`, ss_hot and ss_cold): at code 1 a 24 ns
  window holds only two CLK_OUT edges (105 MHz), and freq.py asked for three on both TAP and CLK_OUT. One whole
  CLK_OUT period is enough where TAP, at twice its rate, has its own three edges; freq.py now asks CLK_OUT for two.
- **`make testmode TM=0` ran the TM = 0 branch at TM = 1** (testmode at tt, code 63): the deck's `.csparam tm`
  had the name of the saved vector v(tm), so the control block compared the TM node's first sample (0) instead of
  the parameter. Renamed tm_on.
- **Bench steps of 5 ps made the mismatch rows too slow for CI, 20 ps too coarse**: ends at tt gave f63 867.3 MHz
  at 5 ps, 862.5 at 20 ps (-0.56 %) and 866.0 at 10 ps (-0.16 %), at 45, 23 and 28 s a run. The frequency benches
  run at 10 ps; the testmode bench, whose figure compares a count with the same run's waveform, at 20 ps.

