# cocpam build and test

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
# the drawn blocks first, so that a layout fault stops the run before the long benches
DRAWN = signoff/core.toml signoff/bias.toml signoff/term_in.toml signoff/term_out.toml
CONFIGS = $(DRAWN) $(filter-out $(DRAWN) %.limits.toml,$(wildcard signoff/*.toml))
STREAMS = tests/cases/stream_20g.inc tests/cases/stream_25g.inc tests/cases/stream_vce.inc tests/cases/stream_model.inc
EYE_DIR = build/signoff/cocpam.sim.eye20/spec/eye20/tt
PLOTS_DIR = build/plots
DEPS = build/python-deps.stamp

.PHONY: all lock layout latchup picture eye plots test pytest model-test signoff crossings rc-check clean

all: $(STREAMS) lock

# stream stimulus, committed and rebuilt from the generator
tests/cases/stream_20g.inc: scripts/prbs.py
	$(PYTHON) scripts/prbs.py --baud 20e9 --hold 0.5e-9 --lead 19 --periods 1 --out $@
tests/cases/stream_25g.inc: scripts/prbs.py
	$(PYTHON) scripts/prbs.py --baud 25e9 --hold 0.5e-9 --lead 19 --periods 1 --out $@
tests/cases/stream_model.inc: scripts/prbs.py
	$(PYTHON) scripts/prbs.py --baud 20e9 --hold 0.5e-9 --lead 19 --periods 1 --name stream_model --out $@
tests/cases/stream_vce.inc: scripts/prbs.py
	$(PYTHON) scripts/prbs.py --baud 20e9 --hold 12e-9 --periods 1 --name stream_vce --out $@

# Python packages of the measurements, tests and plots
$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

# drawn blocks, GDS into build/gds
layout:
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/core.py
	$(KLAYOUT_PYTHON) layout/bias.py
	$(KLAYOUT_PYTHON) layout/term.py

# latch-up tie distances (LU.a, LU.b) of every drawn block, as the layout rules write them
latchup: layout
	$(KLAYOUT_PYTHON) scripts/latchup.py build/gds/core.gds build/gds/bias.gds build/gds/term_in.gds \
	    build/gds/term_out.gds

# layout picture of the docs, committed with this generator
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py doc/layout.png

# locked limits against the project's copy
lock:
	$(SIGNOFF) lock

# main job, the 20 GBaud eye at the typical corner
eye: $(STREAMS) layout $(DEPS)
	$(SIGNOFF) sim signoff/cocpam.toml eye20 --corner tt
	SIGNOFF_DIR=$(EYE_DIR) $(PYTHON) scripts/eye.py --data eye20.dat --baud 20e9 --hold 0.5e-9 --lead 19 \
	    --png doc/eye20_tt.png --label "extracted layouts, tt"

# datasheet plots at the typical corner, committed with this generator
plots: $(STREAMS) layout $(DEPS)
	$(SIGNOFF) sim signoff/cocpam.toml ac s22 wake trim --corner tt --samples 0 $(if $(JOBS),-j $(JOBS)) --out $(PLOTS_DIR)
	$(PYTHON) scripts/plots.py --runs $(PLOTS_DIR)/spec --corner tt --source "extracted core, terminations and bias" --out doc

test: pytest model-test latchup signoff

pytest: $(DEPS)
	$(PYTHON) -m pytest -q tests

# real-number model: Verilator lint, the self-checking testbench and refused inputs
model-test:
	tests/model/run.sh

signoff: all layout $(DEPS)
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# crossings of process, supply, temperature and passives, outside continuous integration
crossings: all layout $(DEPS)
	@mkdir -p build
	$(SIGNOFF) sim crossings/cocpam.toml bias_dc ac s22 eye20 $(if $(JOBS),-j $(JOBS)) --out build/crossings \
	    > build/crossings.log 2>&1; \
	    status=$$?; cat build/crossings.log; exit $$status

# one-time run of the driver with the core's wire resistance beside its capacitance extraction
RC_DIR = build/rc
rc-check: all layout $(DEPS)
	@mkdir -p $(RC_DIR)
	awk '/^name = "core"/ {core = 1} core && /^parasitics/ {$$0 = "parasitics = \"rc\""; core = 0} {print}' \
	    signoff/cocpam.toml > $(RC_DIR)/cocpam_rc.toml
	@for config in signoff/cocpam.toml $(RC_DIR)/cocpam_rc.toml; do \
	    tag=$$(basename $$config .toml); \
	    $(SIGNOFF) sim $$config eye20 ac --corner tt,slow_cold $(if $(JOBS),-j $(JOBS)) --out $(RC_DIR)/$$tag/codes8 || exit 1; \
	    $(SIGNOFF) sim $$config eye20 --corner fast_hot --at full=1 --out $(RC_DIR)/$$tag/codes15 || exit 1; \
	    $(SIGNOFF) sim $$config trim --corner tt --samples 0 --out $(RC_DIR)/$$tag/trim || exit 1; \
	done

clean:
	rm -rf build
