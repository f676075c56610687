# ==========================================================================================
# Makefile    The commands of silringclockgen
# ==========================================================================================
# Every simulation goes through signoff's runner, so that a hand run uses the same models,
# corners and netlists as the sign-off.
SHELL := /bin/bash
CONFIG := signoff/silringclockgen.toml
SIM := signoff sim $(CONFIG)
CROSSINGS := signoff/crossings.toml
# cores for the hand runs of many samples (make carries_all); one ngspice run a core
JOBS ?= 1
CODE ?= 31
TM ?= 1
PYTHON ?= python3

# The Python packages that the scripts, the layout script and the tests import, from the one list that
# .ci/run installs too; every target that runs Python depends on this stamp, so that a fresh machine with
# the kit, signoff and the EDA tools needs no other set-up.
PYDEPS := build/python.stamp
$(PYDEPS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	touch $@

.PHONY: pushing steps_plot typ sweep testmode tmseq flow test layout gds layout_plot datasheet model pnoise trnoise args clean crossings carries_all enstep_macro

# CODE and TM are checked before anything runs: a code outside 0..63, or not a whole number, stops here.
args:
	@[[ "$(CODE)" =~ ^[0-9]+$$ ]] && (( 10#$(CODE) <= 63 )) || { echo "CODE must be a whole number from 0 to 63, not '$(CODE)'"; exit 2; }
	@[[ "$(TM)" =~ ^[01]$$ ]] || { echo "TM must be 0 or 1, not '$(TM)'"; exit 2; }

# The whole macro at 1.2 V and 27 C: frequency, supply current and start-up time (the startup bench). Every
# bench simulates the drawn ring core from its extracted layout, so the GDS comes first. Steps of 10 ps, for
# a frequency within 0.1 % (the bench takes 20-40 ps, which S3 allows).
typ: args gds $(PYDEPS)
	$(SIM) startup --corner tt --samples 0 --at code=$(CODE) --at tstep=10e-12 --out build/typ

# All 64 codes at every corner; a CSV and a PNG of frequency against code.
sweep: gds $(PYDEPS)
	$(SIM) sweep --samples 0 --out build/sweep
	set -o pipefail; $(PYTHON) scripts/plot_sweep.py build/sweep doc/plots/sweep.png doc/plots/sweep.csv | tee build/sweep_plan.md

# The step against code at the five corners and the four sf and fs crossings, in one plot, from the runs of
# make sweep and make crossings (run both first).
steps_plot: $(PYDEPS)
	$(PYTHON) scripts/plot_sweep.py build/sweep doc/plots/sweep.png doc/plots/sweep.csv build/crossings doc/plots/steps_corners.png

# The counter's d_cosim image: Icarus, loaded by ngspice's ivlng.
build/tm_counter.vvp: rtl/tm_counter.sv rtl/tm_counter_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/tm_counter_cosim.sv rtl/tm_counter.sv

# The counter against the transistors at 1.2 V, 27 C, in ngspice with d_cosim. TM = 1: one measurement,
# count, f_mhz and count_err. TM = 0: TM held low while the macro runs; there is no count to judge, so the
# target passes only when the run printed DONE low throughout (done_max = 0) and no error.
testmode: args build/tm_counter.vvp gds $(PYDEPS)
ifeq ($(TM),1)
	$(SIM) testmode --corner tt --samples 0 --at code=$(CODE) --at tm=1 --out build/testmode
else
	-$(SIM) testmode --corner tt --samples 0 --at code=$(CODE) --at tm=0 --out build/testmode | tee build/testmode.log
	@grep -q "done_max=0\b" build/testmode.log && ! grep -q "ERROR" build/testmode.log \
	  && echo "TM = 0: the counter stayed in reset (DONE low, COUNT 0) while the macro ran" \
	  || { echo "TM = 0: DONE rose, COUNT left 0, or the run failed: see build/testmode.log"; exit 1; }
endif

# The counter entered at four CKDIV phases and aborted in mid-window, at 1.2 V, 27 C.
tmseq: build/tm_counter.vvp gds $(PYDEPS)
	$(SIM) tmseq --corner tt --samples 0 --out build/tmseq

# The counter through the kit's stock OpenROAD flow at 700 MHz, timed at the slow and fast corners.
flow:
	$(SIM) flow --out build/flow_signoff

# pytest, the drawn core and its own sign-off, the macro's sign-off, the sweep at the crossing fs, 1.32 V, 0 C
# (signoff/crossings.toml), then what is still open.
test: build/tm_counter.vvp gds $(PYDEPS)
	$(PYTHON) -m pytest -q tests
	$(PYTHON) layout/rules.py build/ring_core.gds --top ring_core
	$(PYTHON) layout/rules.py build/stage_chain.gds --top stage_chain
	signoff run signoff/ring_core.toml
	signoff run $(CONFIG)
	signoff run $(CROSSINGS)
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# The crossing table (doc/sizing.md, section 5): the short benches at the six crossings of signoff/crossings.toml
# (ends, startup at code 63, idle, codestep, enstop) and the sweep at its four sf and fs points, one run after
# another on the extracted core, no mismatch; about 240 CPU-s at each crossing and 210 more a sweep (2,300 CPU-s in
# all, from the benches' times in CI at the locked corners). A failed run
# does not stop the others: each run's output and exit status go to build/crossings/BENCH@CORNER.log and .rc, and
# the table, failures listed under it, to build/crossings.md; the target fails if any run did.
CROSS_CORNERS := sf_low_hot sf_high_cold fs_low_hot fs_high_cold ff_low_hot ss_high_cold
CROSS_SWEEP := sf_low_hot sf_high_cold fs_low_hot fs_high_cold
CROSS_BENCHES := ends startup idle codestep enstop
crossings: gds $(PYDEPS)
	rm -rf build/crossings
	@mkdir -p build/crossings
	for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES) sweep; do \
	  [[ $$bench == sweep && " $(CROSS_SWEEP) " != *" $$corner "* ]] && continue; \
	  at=""; [[ $$bench == startup ]] && at="--at code=63"; \
	  echo "signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 $$at"; \
	  signoff sim $(CROSSINGS) $$bench --corner $$corner --samples 0 $$at -j 1 --out build/crossings/$$bench@$$corner \
	    > build/crossings/$$bench@$$corner.log 2>&1; echo $$? > build/crossings/$$bench@$$corner.rc; \
	done; done
	$(PYTHON) scripts/collect.py crossings build/crossings build/crossings.md --config $(CROSSINGS) \
	  --command "make crossings: signoff sim $(CROSSINGS) BENCH --corner CORNER --samples 0, extracted ring core"

# Every carry at every locked corner under mismatch: the carries bench with its 30 fixed-seed samples at each of the
# five corners (150 runs), and the worst (smallest) sample of each figure to build/carries_all.md. Give the cores
# the machine can spare: make carries_all JOBS=8.
carries_all: gds $(PYDEPS)
	rm -rf build/carries_all
	@mkdir -p build/carries_all
	for corner in $(CORNERS); do \
	  echo "$(SIM) carries --corner $$corner --samples 30 -j $(JOBS)"; \
	  $(SIM) carries --corner $$corner --samples 30 -j $(JOBS) --out build/carries_all/carries@$$corner \
	    > build/carries_all/carries@$$corner.log 2>&1; echo $$? > build/carries_all/carries@$$corner.rc; \
	done
	$(PYTHON) scripts/collect.py carries build/carries_all build/carries_all.md \
	  --command "make carries_all: $(SIM) carries --corner CORNER --samples 30, extracted ring core"

# Frequency pushing (%/V, 1.08-1.32 V at 27 C) and drift (%/C, 0-85 C at 1.2 V) at codes 0, 31 and 63, and CLK_OUT's
# duty cycle at code 63, at the typical, slow and fast processes: the pushing bench (the ends bench's schedule at
# reltol 1e-4) at the fifteen corners of benches/pushing.toml, a configuration run by hand, about 20 CPU-s a run.
# Its figures gate nothing; the table goes to build/pushing.md (the datasheet's table). JOBS runs at once.
PUSH_CORNERS := $(foreach p,tt ss ff,$(p)_1v08 $(p)_1v20 $(p)_1v32 $(p)_0c $(p)_85c)
pushing: gds $(PYDEPS)
	rm -rf build/pushing
	@mkdir -p build/pushing
	printf '%s\n' $(PUSH_CORNERS) | xargs -P $(JOBS) -I{} bash -c 'echo "signoff sim benches/pushing.toml pushing --corner {} --samples 0"; \
	  signoff sim benches/pushing.toml pushing --corner {} --samples 0 -j 1 --out build/pushing/pushing@{} \
	    > build/pushing/pushing@{}.log 2>&1; echo $$? > build/pushing/pushing@{}.rc'
	$(PYTHON) scripts/collect.py pushing build/pushing build/pushing.md --config benches/pushing.toml \
	  --command "make pushing: signoff sim benches/pushing.toml pushing --corner CORNER --samples 0, extracted ring core"

# EN stepped across the enable latch on the whole macro at tt (doc/sizing.md, section "EN stepped across the latch"):
# for codes 0 and 63 a reference run with EN held high gives the landmarks (the CK fall that closes the latch's
# window, the Q rise after it), then one run for each of 41 offsets (5 ps steps through +-100 ps) around each: 164
# stop-and-starts of about 6.6 CPU-s, 1,100 CPU-s in all. Give at most the cores the machine can spare: make
# enstep_macro JOBS=2. A failed run does not stop the others; the table, failures listed under it, goes to
# build/enstep_macro.md and the target fails if any run did.
ENSTEP_OFFSETS := $(shell seq -f "%ge-12" -s, -100 5 100)
enstep_macro: gds $(PYDEPS)
	rm -rf build/enstep_macro
	@mkdir -p build/enstep_macro
	for code in 0 63; do \
	  $(SIM) enstep_macro --corner tt --samples 0 --at code=$$code -j 1 --out build/enstep_macro/ref$$code \
	    > build/enstep_macro/ref$$code.log 2>&1 || { cat build/enstep_macro/ref$$code.log; exit 1; }; \
	  land_c=$$(sed -n 's/.*land_c_ns=\([-+0-9.e]*\).*/\1/p' build/enstep_macro/ref$$code.log); \
	  land_q=$$(sed -n 's/.*land_q_ns=\([-+0-9.e]*\).*/\1/p' build/enstep_macro/ref$$code.log); \
	  [[ -n "$$land_c" && -n "$$land_q" ]] || { echo "no landmarks in build/enstep_macro/ref$$code.log"; exit 1; }; \
	  echo "code $$code: CK falls at $$land_c ns, Q rises at $$land_q ns"; \
	  $(SIM) enstep_macro --corner tt --samples 0 --at code=$$code --at land=$${land_c}e-9,$${land_q}e-9 \
	    --at shift=$(ENSTEP_OFFSETS) -j $(JOBS) --out build/enstep_macro/code$$code \
	    > build/enstep_macro/code$$code.log 2>&1; \
	done
	$(PYTHON) scripts/enstep.py collect build/enstep_macro --vdd 1.2 --out build/enstep_macro.md \
	  --command "make enstep_macro: $(SIM) enstep_macro --corner tt --samples 0, a run a code, landmark and offset"

# The drawn ring core and the open stage chain: one run of the gdstk script writes both GDS files,
# which are never committed.
DRAWN := ring_core stage_chain
CELL_BLOCKS := nand_en dcell header footer codein codeinv
KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech
build/ring_core.gds build/stage_chain.gds &: layout/ring_core.py $(DRAWN:%=analog/%.spice) $(CELL_BLOCKS:%=analog/%.spice) | $(PYDEPS)
	@mkdir -p build
	$(PYTHON) layout/ring_core.py --out build/ring_core.gds --chain-out build/stage_chain.gds

gds: $(DRAWN:%=build/%.gds)

# The kit's KLayout reads devices as M lines, as in its own CDL.
build/%.cdl: analog/%.spice $(CELL_BLOCKS:%=analog/%.spice)
	@mkdir -p build
	cat $^ | sed -E 's/^X([A-Za-z0-9_]+)(\s.*sg13_lv_(n|p)mos)/M\1\2/' > $@

# For each drawn cell the kit's DRC and LVS and the project's own rule measure; then the extraction,
# and the sweep at every corner on the extracted core. The LVS script exits 0 on a mismatch too, so
# its pass line is required.
layout: $(DRAWN:%=build/%.gds) $(DRAWN:%=build/%.cdl)
	set -o pipefail; for cell in $(DRAWN); do \
	  rm -rf build/layout_drc_$$cell build/layout_lvs_$$cell; \
	  $(PYTHON) $(KLAYOUT_TECH)/drc/run_drc.py --path=build/$$cell.gds --topcell=$$cell \
	    --run_dir=build/layout_drc_$$cell --mp=1 --no_density || exit 1; \
	  $(PYTHON) $(KLAYOUT_TECH)/lvs/run_lvs.py --layout=build/$$cell.gds --netlist=build/$$cell.cdl \
	    --run_dir=build/layout_lvs_$$cell --topcell=$$cell | tee build/layout_lvs_$$cell.log || exit 1; \
	  grep -q "Congratulations! Netlists match." build/layout_lvs_$$cell.log || exit 1; \
	  $(PYTHON) layout/rules.py build/$$cell.gds --top $$cell || exit 1; \
	done
	signoff extract signoff/ring_core.toml $(DRAWN)
	$(SIM) sweep --samples 0 --out build/sweep_extracted

# The stage chain, the enable replica and the start replica at every corner, and the model's table of each from them
# (model/tables/CORNER.tbl, committed with this target).
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
model: gds $(PYDEPS)
	rm -rf build/model build/model_enable build/model_start
	$(SIM) stage --samples 0 -j 2 --out build/model
	$(SIM) stage_enable --samples 0 -j 2 --out build/model_enable
	$(SIM) stage_start --samples 0 -j 2 --out build/model_start
	@mkdir -p model/tables
	for corner in $(CORNERS); do \
	  $(PYTHON) model/stage_tables.py build/model/spec/stage/$$corner build/model_enable/spec/stage_enable/$$corner \
	    build/model_start/spec/stage_start/$$corner --corner $$corner --out model/tables/$$corner.tbl \
	    --command "make model (signoff sim $(CONFIG) stage, stage_enable and stage_start, then model/stage_tables.py)" || exit 1; \
	done

# The transient-noise cross-check of the phase-noise estimate (doc/sizing.md, section 6): the pnoise bench at tt,
# then the whole macro at code 31 with seeded noise currents at its five ring nodes, sized from the same .noise: a
# white run of 800 periods and a flicker run of 1600, one a core, then 200 periods without noise for the numerical
# floor. About 3,000 CPU-s; not run by CI. The table goes to build/trnoise.md, the spectra to doc/plots/trnoise.png.
TRNOISE_RUN := build/trnoise/pnoise
trnoise: gds $(PYDEPS)
	rm -rf build/trnoise
	$(SIM) pnoise --corner tt --samples 0 -j 1 --out $(TRNOISE_RUN)
	set -o pipefail; SPICE_USERINIT_DIR=$(CURDIR)/$(TRNOISE_RUN)/spice PDK=ihp-sg13g2 $(PYTHON) scripts/trnoise.py \
	  --run $(TRNOISE_RUN)/spec/pnoise/tt --code 31 --jobs 2 --out build/trnoise/runs --plot doc/plots/trnoise.png \
	  | tee build/trnoise.md

# The datasheet's layout figure: both drawn cells side by side, at one scale.
layout_plot: $(DRAWN:%=build/%.gds) $(PYDEPS)
	$(PYTHON) scripts/plot_layout.py doc/plots/layout.png $(foreach cell,$(DRAWN),build/$(cell).gds:$(cell))

# The datasheet (doc/datasheet.md), its curves and the README's table of results, from the recorded run in
# doc/runs/, the sweep's table and the model's tables. After a whole sign-off run, record it first:
#   python3 scripts/datasheet.py --record . --run "the CI run of commit ..."
datasheet: $(PYDEPS)
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build
