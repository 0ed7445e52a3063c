# lic-nagata-iref
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/iref.toml
CORNER ?= tt
TEMP ?= 27
VDD ?= 3.3

.PHONY: sim mc trim test netlists layout drc lvs pex model tc-sweep

# the untrimmed macro at one corner, temperature and supply
sim:
	$(SIGNOFF) sim $(CONFIG) op --corner $(CORNER) --at temp=$(TEMP) --at vdd=$(VDD)

# untrimmed output over 30 fixed mismatch seeds at tt
mc:
	$(PYTHON) benches/mc.py

trim:
	@test -n "$(MEAS)" || { echo "usage: make trim MEAS=file.csv" >&2; exit 2; }
	$(PYTHON) -m iref.trim $(MEAS)

# unit tests, then the whole sign-off run
test:
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

# retypes the arrayed netlists from their script
netlists:
	$(PYTHON) spice/arrays.py

# not built yet: each stands in signoff/pending and fails here
layout drc lvs pex model tc-sweep:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 1
