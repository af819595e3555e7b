PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEVICE_CELLS := cells/bias.spice cells/transconductor.spice cells/buffer.spice

.PHONY: setup typical test devices rules layout signoff crossings plots clean

# SET-UP
setup: build/.setup

build/.setup: requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "the ihp-sg13g2 kit is missing under PDK_ROOT"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# MAIN BENCH AT TYPICAL
typical: setup
	signoff sim signoff/rasbiq.toml function --corner tt

# TESTS
test: setup devices rules
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

devices:
	$(PYTHON) scripts/check_devices.py $(DEVICE_CELLS)

rules: layout
	$(PYTHON) layout/rules.py build/layout/core.gds

# LAYOUT
# The GDS is built, never committed.
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	@mkdir -p build/layout
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py -rd output=$@

# SIGN-OFF
signoff: setup layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# CROSSINGS
# Run once outside CI, and recorded in the note Crossings of the ranges. The range ends that the three
# locked corners do not reach: ss at 3.6 V, ff at 3.0 V, and passives against transistors.
CROSSING_POINTS := "--corner slow" "--corner slow --at vdd=3.6" "--corner fast --at vdd=3.0" \
  "--corner slow_fast_passives" "--corner fast_slow_passives"

crossings: setup layout
	@for bench in cell trim dc loop; do \
	  for point in $(CROSSING_POINTS); do \
	    echo "signoff sim crossings/crossings.toml $$bench $$point"; \
	    signoff sim crossings/crossings.toml $$bench $$point || exit 1; \
	  done; \
	done > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# PLOTS
# The response is drawn from the trim run of the last `make signoff`, the core from its GDS.
plots: setup layout
	$(PYTHON) scripts/plot_layout.py build/layout/core.gds doc/core_layout.png
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plot_response.py build/signoff/rasbiq/spec/trim/tt_temp_27 doc/response_tt.png \
	  "Trim bench, tt 3.3 V 27 C, extracted core, all 16 codes (scripts/plot_response.py)"

clean:
	rm -rf build
