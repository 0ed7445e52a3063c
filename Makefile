# lic-nagata-iref
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/iref.toml
CORNER ?= tt
TEMP ?= 27
VDD ?= 3.3

.PHONY: sim mc trim test netlists layout drc lvs pex model tc-sweep

SIM_OUT = build/sim

# the untrimmed macro at one corner, temperature and supply
# signoff's own status is not used: away from tt it also reports the typical-only
# rows as missed. The op bench prints iout_ua only for a settled, running loop,
# and the folder is cleared first so that no earlier run is read.
sim:
	@rm -rf $(SIM_OUT)
	@$(SIGNOFF) sim $(CONFIG) op --corner $(CORNER) --at temp=$(TEMP) --at vdd=$(VDD) --schematic --out $(SIM_OUT) || true
	@$(PYTHON) benches/sim_status.py $(SIM_OUT) "$(CORNER), $(TEMP) C, $(VDD) V"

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
