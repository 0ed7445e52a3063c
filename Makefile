# lic-nagata-iref
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/iref.toml
SKEWED = signoff/skewed.toml
CORNER ?= tt
TEMP ?= 27
VDD ?= 3.3

.PHONY: setup tools sim mc trim test netlists layout layout-png drc lvs pex model tc-sweep trim-tolerance plots

# the tools every simulating target needs, each named on one line when missing
TOOLS = ngspice openvaf signoff magic netgen

# the Python packages, from the one list that .ci/run installs too
setup:
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt || \
	  { echo "make: could not install requirements.txt into $(PYTHON)" >&2; exit 1; }

tools:
	@for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "make: $$tool is not on the path" >&2; exit 1; }; \
	done

GDS = build/gds/iref_core.gds
CORE = signoff/core.toml

SIM_OUT = build/sim

# the untrimmed macro at one corner, temperature and supply
# signoff's own status is not used: away from tt it also reports the typical-only
# rows as missed. The op bench prints iout_ua only for a settled, running loop,
# and the folder is cleared first so that no earlier run is read.
sim: setup tools
	@rm -rf $(SIM_OUT)
	@$(PYTHON) layout/iref_core.py $(GDS)
	@$(SIGNOFF) sim $(CONFIG) op --corner $(CORNER) --at temp=$(TEMP) --at vdd=$(VDD) --out $(SIM_OUT) || true
	@$(PYTHON) benches/sim_status.py $(SIM_OUT) "$(CORNER), $(TEMP) C, $(VDD) V"

# untrimmed output over 30 fixed mismatch seeds at tt
mc: setup tools layout
	$(SIGNOFF) extract $(CORE) iref_core
	$(PYTHON) benches/mc.py

# the codes alone on stdout, or the reader's one-line error
trim: setup
	@test -n "$(MEAS)" || { echo "usage: make trim MEAS=file.csv" >&2; exit 2; }
	@$(PYTHON) -m iref.trim "$(MEAS)"

# unit tests, the drawn core, then the whole sign-off run of each configuration
test: setup tools
	$(PYTHON) -m pytest -q tests
	$(PYTHON) layout/iref_core.py $(GDS)
	$(SIGNOFF) run $(CORE)
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(SKEWED)

# the drawn core, its checks and its extraction; pex also simulates the core's own row on it
layout: setup
	$(PYTHON) layout/iref_core.py $(GDS)

layout-png: layout
	$(PYTHON) layout/plot.py $(GDS) doc/layout.png

drc: setup tools
	$(SIGNOFF) run $(CORE) --only drc

lvs: setup tools
	$(SIGNOFF) run $(CORE) --only lvs

pex: setup tools
	$(SIGNOFF) extract $(CORE) iref_core
	$(SIGNOFF) run $(CORE) --only pex,spec

# retypes the arrayed netlists from their script
netlists: setup
	$(PYTHON) spice/arrays.py

# the trimmed macro over temperature, supply and code at the five corners, outside CI
# The script exits with 3 when it wrote the record but some points failed. The plots are
# drawn from that record too, and the target still fails.
tc-sweep: setup tools layout
	$(SIGNOFF) extract $(CORE) iref_core
	@$(PYTHON) benches/tc_sweep.py; status=$$?; \
	if [ $$status -eq 0 ] || [ $$status -eq 3 ]; then $(PYTHON) doc/plots.py || exit 1; fi; exit $$status

# the trim with the hot insertion at 123 and 127 C read as 125 C, and the reading error each code
# stands, one corner after another, outside CI; each corner's figures go to build/trim_tolerance
TOLERANCE_CORNERS ?= tt ss
trim-tolerance: setup tools layout
	$(SIGNOFF) extract $(CORE) iref_core
	@mkdir -p build/trim_tolerance
	@for corner in $(TOLERANCE_CORNERS); do \
	  $(PYTHON) benches/trim_tolerance.py --corner $$corner > build/trim_tolerance/$$corner.txt; \
	  status=$$?; cat build/trim_tolerance/$$corner.txt; test $$status -eq 0 || exit 1; \
	done

# the blocks alone at one corner, the model's fit from them, and the model against the macro;
# the fitted card is left in build/model/spec/model/$(CORNER)/iref_fit.model
model: setup tools layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/model

# the datasheet's plots: the long sweep's record, fresh start-up and small-signal runs and the layout
plots: layout-png
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/plot_startup.py
	$(PYTHON) doc/plot_smallsignal.py
