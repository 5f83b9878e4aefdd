# cocpam build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STREAMS = tests/cases/stream_20g.inc tests/cases/stream_25g.inc \
          tests/cases/stream_vce.inc
EYE_DIR = build/signoff/cocpam.sim.eye20/spec/eye20/tt

.PHONY: all lock eye test pytest signoff clean

all: $(STREAMS) lock

# stream stimulus, committed and rebuilt from the generator
tests/cases/stream_20g.inc: scripts/prbs.py
	$(PYTHON) scripts/prbs.py --baud 20e9 --hold 2e-9 --out $@
tests/cases/stream_25g.inc: scripts/prbs.py
	$(PYTHON) scripts/prbs.py --baud 25e9 --hold 2e-9 --out $@
tests/cases/stream_vce.inc: scripts/prbs.py
	$(PYTHON) scripts/prbs.py --baud 20e9 --hold 5e-9 --periods 1 --name stream_vce --out $@

# locked limits against the project's copy
lock:
	$(SIGNOFF) lock

# main job, the 20 GBaud eye at the typical corner
eye: $(STREAMS)
	$(SIGNOFF) sim signoff/cocpam.toml eye20 --corner tt
	SIGNOFF_DIR=$(EYE_DIR) $(PYTHON) scripts/eye.py --data eye20.dat --baud 20e9 --hold 2e-9 \
	    --png doc/eye20_tt.png --label "schematic, tt"

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
