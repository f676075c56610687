.. ==========================================================================================
.. design_review.rst    Findings of the design reviews and what covers them
.. ==========================================================================================

Design review table
===================

The plan of silringclockgen was read in five rounds: a review of the plan (findings R1 to R12), a second
reading with two cases (C1, C2), a review of the first cut with a reading of the changed plan (L1 to L12),
a reading of the built macro (M1 to M13) and a review of the steps that follow it (B1 to B6). This table gives, for each finding, its failing case, its severity, the fix or the reason for none,
and the test or run that covers it. The runs named here are those of the CI run given in the README, unless
a row names another. A row whose test does not exist yet says so, and the item is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - The PLL steps 31->32: D came straight from the pins and DB through small inverters, so one network sat near code 0 or 63 for nanoseconds and the period swung about 35 % outside the two codes' interval.
     - high
     - codein buffers each bit inside the macro with drivers sized to its line, codeinv follows; the drawn column keeps the code lines 7-16 fF.
     - ``codestep`` bench (15<->16, 31<->32, 47<->48, 0<->63 at scattered ring phases, every corner): project rows code_overshoot (at most 5 %) and code_settle (at most 10 ns).
   * - R2
     - An AND of CKDIV with the asynchronous TM cut runt pulses on the counter's clock.
     - high
     - The counter owns a latch-based glitch-free gate (sg13g2_lgcp_1) on the ungated CKDIV, enabled through a two-flop synchroniser.
     - ``testmode`` (S6, every corner) and ``tmseq`` (TM entered at four CKDIV phases and an abort, tt): rows testmode, tmseq_failures, tmseq_count_err.
   * - R3
     - The counter had no reset; DONE could stay high with an old COUNT, and a late acknowledge could close the next window.
     - high
     - TM = 0 resets both domains, each release synchronised; DONE falls with TM; the window opens only after the CKDIV side left reset; a time-out gives COUNT = 0.
     - ``tests/test_counter_rtl.py`` (directed RTL bench), ``tmseq``, and the ``logic`` bench (random start, RST_N, abort, re-entry, REF stopped, CKDIV dead and revived, saturation; the reset test): rows counter_function and counter_reset.
   * - R4
     - The model's start-up latency and its stop were never checked.
     - medium
     - The ``startup`` bench prints first_edge_ns. The model's first cycle after EN is stretched by the start excess of a start replica (``benches/stage_start.sp``), and its enable latch stops the output at the end of a whole pulse as the macro's does.
     - ``startup`` (first_edge_ns); the ``model`` bench's edge_err_ns, project row model_edges (at most 0.1 ns, every corner).
   * - R5
     - Identical parallel unit switches would turn VP and A into slow rails and fail S3.
     - high
     - One device a weight, its length setting the weight, at or near minimum width.
     - ``startup`` at every corner, codes 0, 31, 63 (S3).
   * - R6
     - The disabled-current budget used room-temperature leakage and left out gate current.
     - high
     - Every code switch off while EN = 0, small exposed off width, the output devices behind an off header.
     - ``idle`` at every corner, 5 us after a run (S5).
   * - R7
     - The fixed-delay share was budgeted below its physical floor.
     - high
     - F budgeted at 15 %, measured 23-28 % on the first cut; the NAND carries the networks; the wider stage inverters of the drawn core lower F.
     - ``sweep`` at five corners; S, F, K and the range in the sizing notes.
   * - R8
     - The model's stage tables could not come from the extracted transistors.
     - medium
     - An open stage chain drawn by the layout script from the ring's cells: each position in the ring's own slabs, the four nodes around it drawn as the ring's wires, each within -4.3 to +2.8 % of its ring node's wiring; DRC, LVS and extraction beside the core.
     - ``chain_period`` against ``core_ring`` in ``signoff run signoff/ring_core.toml`` (the sum of the five positions' delays within +0.14 to +1.26 % of the core's period at code 63; sizing notes, section 4). The ``model`` bench builds each corner's tables from the extracted chain, its drivers run as the ring, and holds the model to the extracted ring over all 64 codes (S7); planted fault ``tests/faults/chain_p1_width.patch``.
   * - R9
     - A divider that drops or adds edges, or a ring too fast for the counter, passed every row.
     - medium
     - Every frequency bench checks that each CLK_OUT period holds exactly two TAP rising edges (``scripts/freq.py``, ``divides_by_two``) and that f(TAP) and 2 f(CLK_OUT) agree within 0.1 % where a window holds a whole CLK_OUT period; project row f_out63 at most 680 MHz.
     - ``ends``, ``sweep``, ``codestep``, ``startup``, ``testmode``; ``tests/test_freq.py`` (a divider that drops an edge).
   * - R10
     - The benches would not fit CI's time.
     - medium
     - Few devices; one continuous transient a corner with the code stepped by the ring itself.
     - ``.ci/run`` prints its duration and CPU-seconds; the CI run in the README.
   * - R11
     - Mismatch of ``m`` copies is drawn wrongly for narrow devices.
     - medium
     - No ``m`` copies where mismatch matters; each weight its own instance, drawn as its own device.
     - The S1 mismatch rows (f_code0_mismatch, f_code63_mismatch) and carry_mismatch on the extracted core.
   * - R12
     - The divider's dynamic nodes float while disabled and draw crowbar current.
     - medium
     - The divider's reset, driven by ENL, drives every internal node.
     - ``idle`` at every corner (S5).
   * - C1
     - Mismatch can make the 31->32 step negative.
     - high
     - Header bits 3-5 and footer bit 3 widened with their lengths scaled (sigma of the step 0.56 -> 0.28 % at tt on the schematic).
     - Project row carry_mismatch: ``ends`` carries 15->16 and 31->32 over 30 samples at every corner.
   * - C2
     - The plan's two tables disagreed on whether TM = 0 resets COUNT.
     - medium
     - TM = 0 resets all but COUNT, which changes only when a measurement completes or times out; RST_N clears it.
     - ``tests/test_counter_rtl.py``, ``testmode`` and ``tmseq`` read COUNT after TM falls.
   * - L1
     - Coverage was off-centre (f0 at ff_cold 439.9 MHz under mismatch) and the drawn core would move it.
     - high
     - The drawn core lost range; the stage inverters were widened 1.3x to regain it and to re-centre both ends (3.5 % and 3.3 % to spare under mismatch at ff_cold code 0 and ss_hot code 63) (failure notes, 'Drawn core: range lost and regained'). K tracking over corners was not changed.
     - S1 mismatch rows on the extracted core; margins and K in the sizing notes.
   * - L2
     - CI did not fit a 2-core machine.
     - high
     - Benches cut to their measured accuracy: ring-clocked windows, carries in ``ends``, one testmode measurement a run, three distinct pnoise nodes, trapezoidal steps.
     - ``.ci/run`` prints both figures; the per-bench CPU shares in the README.
   * - L3
     - Ideal sources drove the macro's pins.
     - medium
     - Every input through the kit's ``sg13g2_buf_1`` transistor netlist.
     - Every bench (``benches/harness.spice``, the counter decks for RST_N, TM and REF_CLK).
   * - L4
     - EN falling in mid-pulse left a 120 ps runt on CLK_OUT and CKDIV.
     - high
     - The enable latch (``analog/enlatch.spice``) passes EN only while Q is low and CK is high; ENL drives the ring, the code gates, the divider's reset and the output gate. Closing it also at CK's fall was needed: a latch open for all of Q's low phase still cut a pulse; the stop then waits up to one more Q-high pulse.
     - ``enstop`` (EN falling and rising at eight phases, every corner): project row en_pulse at least 40 %; planted fault ``tests/faults/enlatch_wrong_phase.patch``.
   * - L5
     - COUNT was unknown after power-up and the wrapper turned x into 0.
     - medium
     - RST_N clears the whole counter; the d_cosim wrapper flags any unknown output bit and the decks void the run.
     - The ``logic`` bench's reset test in Icarus (row counter_reset, any unknown output bit after RST_N before a clock) and its own bench (S8); ``tests/test_counter_rtl.py`` (reset test, planted patch), ``testmode``, ``tmseq``.
   * - L6
     - The process and supply crossings were never run.
     - medium
     - Each block's shortest bench at sf and fs at both ends of the range, ff at 1.08 V and 85 C, ss at 1.32 V and 0 C (``signoff/crossings.toml``).
     - The crossing runs in the sizing notes (section 5): every block works at all six; S2 misses at fs, 1.32 V, 0 C (47->48 at -0.074 %, first step 4.16 %), listed in ``signoff/pending`` as fs_crossing.
   * - L7
     - Files named issues and reviews; the review table was not the one specified.
     - low
     - House style applied; this table; the networks as their own blocks.
     - Reading.
   * - L8
     - The phase-noise estimate sat at the inverter-ring bound.
     - low
     - ``scripts/pnoise.py`` prints each device group's share, the flicker share and the bound at the run's own power.
     - ``pnoise`` printout (stretch row).
   * - L9
     - The locked file lacked rows at typical and the reset test.
     - low
     - The locked file copied unchanged.
     - coverage_typ_code0 and coverage_typ_code63 run in ``ends``; counter_reset in the ``logic`` bench.
   * - L10
     - The bench drivers' leakage counted as the macro's disabled current.
     - medium
     - The drivers have their own supply VDRV.
     - ``idle`` (S5) and ``sweep`` (S4) read the macro's VDD alone.
   * - L11
     - The range budget admitted designs that fail S1.
     - medium
     - Budget: worst-sample ratio f63(ss_hot) / f0(ff_cold) at least 1.255 on the extracted core; nothing extra on VP and A.
     - S1 mismatch rows; the ratio in the sizing notes.
   * - L12
     - The CPU budget could not close as planned.
     - medium
     - A CPU share for each bench; the total re-checked.
     - The CI run's CPU-seconds and the per-bench table in the README.
   * - M1
     - At ff_cold the nominal steps 55->56 and 47->48 were +0.096 % and +0.133 % (extracted) against a carry's spread of sigma 0.16 % under mismatch, and only 15->16 and 31->32 ran under mismatch; the low bits' weight grew with the code.
     - high
     - Bit 0 shortened and its channel charge balanced by a gate capacitor on VP and A that is inverted while bit 0 is off, so that the low bits weigh their share at every code; the upper bits and the always-on devices re-trimmed, and all switches shortened together to centre the range (design failures, section "Networks that track").
     - ``sweep`` at every corner (smallest step, project figure min_carry_pct) and the carries bench: project row carries_mismatch (7->8, 23->24, 39->40, 47->48, 55->56, 30 samples at ff_cold); carry_mismatch in ``ends`` (15->16, 31->32, every corner).
   * - M2
     - The sweep measured each code a few periods after it changed; the spread of those periods was not printed.
     - low
     - ``scripts/freq.py sweep`` prints settle_spread_pct and its code; the first whole period after a change was measured within 0.01 % of those that follow, and the smallest step is now above 0.3 % everywhere.
     - ``sweep`` printout at every corner and at the crossing; ``tests/test_freq.py``.
   * - M3
     - S2 missed at fs, 1.32 V, 0 C (47->48 -0.074 %, first step 4.16 %), and the crossings ran outside CI.
     - high
     - The networks of M1; ``signoff/crossings.toml`` is a configuration of its own that CI runs whole; the whole crossing table is ``make crossings``.
     - Project rows crossing_monotonic and crossing_max_step (sweep at fs_high_cold); ``make crossings``, recorded in the sizing notes.
   * - M4
     - The phase-noise estimate was taken at the stopped ring's operating point, with the flicker term clipped and one node held at a time.
     - high
     - ``scripts/pnoise.py`` freezes the enabled ring at its mid-rail point (EN at VDD at DC, a ``.nodeset`` at VDD/2 on the ring nodes) and gives no figure unless ENL is within 5 % of VDD, every ring node between 0.3 and 0.7 VDD, D and DB at the code's levels, every VP and A rail off its supply and at least 10 uA in the ring core on its own metered supply, before and after the holds. All five ring nodes are held at once; flicker is read from the devices' flicker sources and enters through the ISF's mean, unclipped; the bound uses the ring core's own power.
     - ``tests/test_pnoise.py`` (a recorded stopped-ring point fails the check; known resistor noise on held nodes comes back at 4kT/R and KF I^AF/f); the ``pnoise`` bench (stretch row, tt); its five corners and ``make trnoise`` on commit 5a31f95 (-98.87 dBc/Hz by transient noise against the estimate's -98.73 at tt) in the sizing notes, section 6.
   * - M5
     - S6's figure cannot see a counter one count off.
     - medium
     - The d_cosim wrapper brings out the counter's synchronised count enable (WINC); ``testmode`` and ``tmseq`` count the CKDIV rises it encloses on the waveform and print count_diff = abs(COUNT - rises); the counter's logic is unchanged.
     - Project rows testmode_count (every corner, codes 0 and 63) and tmseq_count (tt), both at most 0; ``tests/cases/tm_counter_cosim_tb.sv``. The planted patch ``tests/faults/count_result_one_high.patch`` (result one high) is not run by CI, for want of CPU time; run by hand it gave count_diff 1 on ``testmode`` at tt, code 0, where S6 read 0.136 and passed, and 3 failures in ``tmseq`` (sizing notes, section 10).
   * - M6
     - Code steps were judged against their own short window.
     - low
     - ``codestep`` holds every code 30.37 ns (15, 16, 15, 31, 32, 31, 47, 48, 47, 0, 63, 0) and takes each code's period from the last 15 ns of its hold; the overshoot is the excursion outside the interval between the held periods as a share of the shorter period, the share that the loop's resolution bounds, and the row's words say so. As a share of the interval itself a 1-LSB step reads 85-197 % (excursions of 8-56 ps), far below that resolution.
     - Project rows code_overshoot and code_settle at every corner; ``tests/test_freq.py`` (codestep cases with known answers); the five corners in the sizing notes, section 11.
   * - M7
     - Every block sits on one ideal VDD, so the output driver's charge disturbs nothing in any bench.
     - medium
     - In part: frequency pushing (%/V) and drift (%/C) at codes 0, 31 and 63 at the typical, slow and fast processes, and CLK_OUT's duty cycle at code 63, from the pushing bench (the datasheet, section 4.4). Not yet: the package, grid and rail resistance in series with VDD and the even/odd alternation of the ring periods that the output driver's current causes, which come with the supply bench of the drawn macro.
     - ``make pushing`` on commit dc2fe71 (sizing notes, section 9: +135 to +189 %/V, -0.085 to -0.129 %/C, duty cycle 52.8-53.2 %); no supply bench yet.
   * - M8
     - EN was tried at eight coarse phases only.
     - medium
     - EN stepped in 5 ps steps through 200 ps windows, falling and rising, on the clock path alone (``benches/enstep.sp``, ``scripts/enstep.py``; the latch, divider and output driver with the top's loads, CK from the clock buffer driven by a kit buffer at the corner's ring period). Around CK's fall and Q's rise (+-100 ps) no step crosses the latch's decision, which lies 190-335 ps before CK's fall; the row's windows are moved 300 ps earlier, where every group crosses it at both slow corners. No step cuts a pulse: the shortest is the output's duty cycle, 46.8-48.9 %.
     - Project row en_step (code 63, ss_hot and ss_cold, windows 300 ps early); the runs at early 0, at code 0 and at tt, and ``make enstep_macro`` (the whole macro at tt, 164 stop-and-starts, shortest pulse 46.92 %), in the sizing notes, section 13.
   * - M9
     - The drawn core cannot be placed: no pin shapes, no boundary, origin not at the lower left.
     - high
     - None yet: the macro's top cell with its boundary, pins and LEF comes when the clock path is drawn.
     - None yet.
   * - M10
     - The chip's fill would land in the core.
     - medium
     - None yet: no-fill shapes come with the macro's top cell.
     - None yet.
   * - M11
     - The network rows were not uniform: narrow bits on an active neck, each bit with other neighbours, a poly dummy on field oxide.
     - medium
     - Each network row is read from its schematic and drawn at one gate spacing, with a tied dummy gate at each row end (the dcell rows end on the inverter, which continues the row), no width step within 0.18 um of a gate, and the always-on device never at a row end; the charge-balance capacitors in the rows.
     - ``tests/test_layout_rules.py``; the kit's DRC and LVS in ``make layout``; signoff's drc, lvs and pex of ``signoff/ring_core.toml``.
   * - M12
     - The ring's nodes were loaded unequally: R2's stub coupled 2.18 fF into d2, and the end stages had other surroundings.
     - low
     - An empty slab at both ends of the column; R2's stub runs into the empty top slab (d2's input-output coupling 1.96 fF, the others 0.95-1.57 fF: the three-track column allows no other track for R1 and R2).
     - ``signoff extract signoff/ring_core.toml`` (sizing notes, section 4).
   * - M13
     - CI had no room: 1860 s and 11,078 CPU-seconds on a fresh clone.
     - medium
     - B1.
     - The CI run's CPU-seconds, and the per-bench table in the sizing notes.
   * - B1
     - The CPU budget did not close with the steps' new benches.
     - high
     - The model's planted fault aimed at the project row model_typ (tt alone); ends and sweep at three periods a code, all measured, and 20 ps steps; startup at 40 ps up to code 31 and 202 ns; testmode and tmseq at 40 ps up to code 31; the carries bench holds the five carries that ends does not, twelve periods a code.
     - The CI run's CPU-seconds and the per-bench table in the sizing notes; each shortened bench checked against the run it replaces (its deck's comment).
   * - B2
     - S4 goes over 200 uW once the clock path's wire loads are taken at the drawn core's ratio.
     - high
     - Not fixed: with every clock-path wire load at three times the estimate S4 read 211.7 uW, and resizing the clock path brought it to 206.8-208.9 uW (three recorded attempts, design failures, section "Clock path against its re-estimated wire loads"); the loads that no sizing changes come to about 191 uW. The configuration keeps the estimates at 1x until the clock path is drawn, and the halved divider takes 3.2 uW off S4.
     - ``sweep`` (S4 at tt); listed in ``signoff/pending`` (power_budget).
   * - B3
     - MOS decoupling cannot be useful and fit S5.
     - high
     - None yet: decoupling comes with the macro's top cell (MIM).
     - None yet.
   * - B4
     - Series stacks of a unit are not counts in the ring.
     - high
     - No stacks; the networks of M1 passed the go/no-go on the schematic (sweep at ss_cold, ff_cold and the four sf and fs crossings, and the carries) before they were drawn. Unit copies of the upper bits were drawn in a scratch layout and not simulated.
     - The go/no-go's runs in the design failures, section "Networks that track".
   * - B5
     - Three budget rows had no bench.
     - medium
     - ``freq.py sweep`` prints K, F, every carry and the settling spread; the carries bench holds each code twelve periods and measures the last ten, at ff_cold, where the nominal carries are smallest.
     - ``sweep`` printout; project row carries_mismatch.
   * - B6
     - EN stepping on the whole macro costs too much for CI.
     - medium
     - The stepping runs on the clock path alone, 164 copies in one run, in CI at code 63 at ss_hot and ss_cold; code 0 (about 340 CPU-s a corner) is run by hand. The whole macro is ``make enstep_macro`` at tt (1,095 CPU-s, 6.6 a run). The CI row costs about twice its 200 CPU-s share (``signoff/pending``, en_step_cpu).
     - Project row en_step in CI; ``make enstep_macro`` recorded in the sizing notes, section 13.3.
