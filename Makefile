PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEVICE_CELLS := cells/bias.spice cells/transconductor.spice cells/core.spice cells/section_a.spice \
  cells/section_b.spice cells/buffer.spice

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
# The blocks are simulated as extracted from their GDS, so a fresh clone draws them first.
typical: setup layout
	signoff sim signoff/rasbiq.toml function --corner tt

# TESTS
test: setup devices rules
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

devices:
	$(PYTHON) scripts/check_devices.py $(DEVICE_CELLS)

rules: layout
	for block in core section_a section_b bias buffer; do $(PYTHON) layout/rules.py build/layout/$$block.gds || exit 1; done

# LAYOUT
# The GDS is built, never committed.
layout: build/layout/core.gds build/layout/section_a.gds build/layout/section_b.gds \
  build/layout/bias.gds build/layout/buffer.gds

# Capacitor arrays of the three cores that layout/core.py draws, rows top first, one character a unit:
# 1 on n1 (C1), 2 on n2 (C2) and d for a dummy on vss. n1 leaves from its top unit in the third column,
# so that column needs one, and n2 from the fourth.
build/layout/core.gds: UNITS := 2222/2112/2112/2222
build/layout/section_a.gds: UNITS := 2222/2d12/2112/2dd2/2222
build/layout/section_b.gds: UNITS := dd12/1112/1112/2222

# The kit's PCell library writes and deletes fixed-name files in the temporary folder, so each
# build gets a folder of its own; the fault builds of a sign-off run draw the core at once.
DRAW = folder=$$(mktemp -d) && TMPDIR=$$folder KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
  klayout -zz -r $< -rd output=$@ $(if $(UNITS),-rd units=$(UNITS)); status=$$?; rm -rf "$$folder"; exit $$status

build/layout/%.gds: layout/%.py
	@mkdir -p build/layout
	$(DRAW)

build/layout/section_a.gds build/layout/section_b.gds: layout/core.py
	@mkdir -p build/layout
	$(DRAW)

# SIGN-OFF
signoff: setup layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# CROSSINGS
# Run once outside CI, and recorded in the note Crossings of the ranges. The range ends that the three
# locked corners do not reach: ss at 3.6 V, ff at 3.0 V, and passives against transistors.
CROSSING_POINTS := "--corner slow" "--corner slow --at vdd=3.6" "--corner fast --at vdd=3.0" \
  "--corner slow_fast_passives" "--corner fast_slow_passives"

# Every point runs even after a miss, and the target fails at the end if any run did.
crossings: setup layout
	@status=0; for bench in cell trim dc loop range psrr; do \
	  for point in $(CROSSING_POINTS); do \
	    echo "signoff sim crossings/crossings.toml $$bench $$point"; \
	    signoff sim crossings/crossings.toml $$bench $$point || { echo "failed: $$bench $$point"; status=1; }; \
	  done; \
	done > build/crossings.log 2>&1; cat build/crossings.log; exit $$status

# PLOTS
# The responses come from trim runs of all 16 codes at tt, one for each variant, the blocks from their GDS.
plots: setup layout
	for block in core section_a section_b bias buffer; do $(PYTHON) scripts/plot_layout.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	for variant in rasbiq rasbiq4; do \
	  signoff sim signoff/$$variant.toml trim --corner tt --at temp=27 --at every_code=1 --out build/plots/$$variant || exit 1; \
	done
	$(PYTHON) scripts/plot_response.py build/plots/rasbiq/spec/trim/tt_* doc/response_tt.png \
	  "Trim bench, tt 3.3 V 27 C, extracted bias, core and buffer, all 16 codes (scripts/plot_response.py)"
	$(PYTHON) scripts/plot_response.py build/plots/rasbiq4/spec/trim/tt_* doc/response_rasbiq4_tt.png \
	  "rasbiq4 trim bench, tt 27 C, extracted blocks, all 16 codes (scripts/plot_response.py)" 4

# SUPPLY REJECTION CURVES
# BEFORE names the folder of a psrr run at the three corners on an earlier design, made with the
# same command in a checkout of it, so that the plot shows the curves before and after a change.
.PHONY: psrr-plot
psrr-plot: setup layout
	@test -n "$(BEFORE)" || { echo "give the earlier run's folder as BEFORE=path"; exit 2; }
	signoff sim signoff/rasbiq.toml psrr --corner tt,slow,fast --out build/psrr/after
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plot_psrr.py $(BEFORE) build/psrr/after doc/psrr_corners.png \
	  "Supply rejection at 27 C, dotted before and solid after the quiet wells, extracted core (scripts/plot_psrr.py)"

# DATASHEET
# Run once outside CI. The tables in build/datasheet/ and the plots in doc/ are quoted in the datasheet.
# The sweeps go past the rated amplitude and vref, so a sim may end with unmet rows and the loop goes
# on. A run that failed leaves no figures, and the tables then stop on it.
.PHONY: datasheet-runs
DATASHEET_RUNS := build/datasheet/runs
NINE_POINTS := --corner tt,slow,fast --at temp=-40,27,85
AMPLITUDES := 0.015,0.03,0.05,0.075,0.1
VREF_LEVELS := 1.55,1.6,1.625,1.65,1.675,1.7,1.75
DATASHEET_SIMS := \
  "common_mode $(NINE_POINTS) --schematic --out $(DATASHEET_RUNS)/common_mode" \
  "trim $(NINE_POINTS) --at every_code=1 --out $(DATASHEET_RUNS)/trim_corners" \
  "drift --corner tt --at temp=-40,0,27,55,85 --out $(DATASHEET_RUNS)/drift_temperature" \
  "drift --corner tt --at temp=27 --at vdd=3.0,3.3,3.6 --out $(DATASHEET_RUNS)/drift_supply" \
  "cell $(NINE_POINTS) --out $(DATASHEET_RUNS)/cell" \
  "offset_budget $(NINE_POINTS) --out $(DATASHEET_RUNS)/offset_budget" \
  "offset_groups --corner tt --samples 30 --out $(DATASHEET_RUNS)/offset_groups" \
  "offset_groups --corner tt --samples 30 --schematic --out $(DATASHEET_RUNS)/offset_groups_schematic" \
  "powerup --corner slow --at temp=85 --out $(DATASHEET_RUNS)/powerup" \
  "function --corner tt --at code=7 --at amplitude=$(AMPLITUDES) --out $(DATASHEET_RUNS)/thd_amplitude_typical" \
  "function --corner slow --at temp=85 --at code=14 --at amplitude=$(AMPLITUDES) --out $(DATASHEET_RUNS)/thd_amplitude_worst" \
  "trim --corner tt --at temp=27 --at vref_level=$(VREF_LEVELS) --at every_code=1 --out $(DATASHEET_RUNS)/vref_trim_tt" \
  "trim --corner slow --at temp=-40 --at vref_level=$(VREF_LEVELS) --at every_code=1 --out $(DATASHEET_RUNS)/vref_trim_slow" \
  "function --corner tt --at code=7 --at vref_level=$(VREF_LEVELS) --out $(DATASHEET_RUNS)/vref_function_tt" \
  "function --corner slow --at code=6 --at vref_level=$(VREF_LEVELS) --out $(DATASHEET_RUNS)/vref_function_slow" \
  "psrr --corner tt,slow,fast --at temp=27 --at adc_switch=0,1 --out $(DATASHEET_RUNS)/psrr_switch" \
  "powerdown $(NINE_POINTS) --out $(DATASHEET_RUNS)/powerdown" \
  "missing_reference --corner tt --at iref_current=0 --at iref_resistance=5e7,1e15 --out $(DATASHEET_RUNS)/missing_reference" \
  "drift --corner tt --at temp=-40 --at iref_current=7.7678e-7 --out $(DATASHEET_RUNS)/drift_ptat_-40" \
  "drift --corner tt --at temp=0 --at iref_current=9.1004e-7 --out $(DATASHEET_RUNS)/drift_ptat_0" \
  "drift --corner tt --at temp=27 --at iref_current=1e-6 --out $(DATASHEET_RUNS)/drift_ptat_27" \
  "drift --corner tt --at temp=55 --at iref_current=1.09329e-6 --out $(DATASHEET_RUNS)/drift_ptat_55" \
  "drift --corner tt --at temp=85 --at iref_current=1.19324e-6 --out $(DATASHEET_RUNS)/drift_ptat_85"

datasheet-runs: setup layout
	@mkdir -p build/datasheet
	@( date -u +"started %Y-%m-%d %H:%M:%S UTC"; \
	  for run in $(DATASHEET_SIMS); do \
	    echo "signoff sim datasheet/datasheet.toml $$run -j 8"; \
	    signoff sim datasheet/datasheet.toml $$run -j 8 || echo "unmet rows or failed runs: $$run"; \
	  done; \
	  date -u +"finished %Y-%m-%d %H:%M:%S UTC" ) > build/datasheet/runs.log 2>&1; \
	  cat build/datasheet/runs.log
	$(PYTHON) scripts/datasheet.py tables $(DATASHEET_RUNS) build/datasheet
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plot_datasheet.py $(DATASHEET_RUNS) doc

# DATASHEET OF RASBIQ4
# Run once outside CI, after `signoff run signoff/rasbiq4.toml`, whose trim runs give the codes and
# the trimmed responses.
.PHONY: datasheet4-runs
datasheet4-runs: setup layout
	@test -d build/signoff/rasbiq4/spec/trim || { echo "run signoff/rasbiq4.toml first"; exit 2; }
	signoff sim datasheet/datasheet4.toml offset_budget $(NINE_POINTS) -j 8 --out $(DATASHEET_RUNS)/offset_budget4
	@mkdir -p build/datasheet
	$(PYTHON) scripts/datasheet.py sections $(DATASHEET_RUNS)/offset_budget4 build/signoff/rasbiq4 build/datasheet/offset_budget4.md
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plot_datasheet.py rasbiq4 build/signoff/rasbiq4 doc/response_rasbiq4_corners.png

# MODEL
# The response runner is compiled into a fresh temporary folder on every call, because the model
# bench may run it at several corners at once. PARAMETERS names the parameter file.
MODEL_SOURCES := model/rasbiq.sv

.PHONY: model-response model-parameters

# The typical parameter set for the records, from the model bench at tt.
model-parameters: setup layout
	signoff sim signoff/rasbiq.toml model --corner tt --out build/model/run
	@mkdir -p build/model
	cp build/model/run/spec/model/tt/parameters.txt build/model/parameters_tt.txt

model-response:
	@test -n "$(PARAMETERS)" || { echo "give the parameter file as PARAMETERS=path"; exit 2; }
	@folder=$$(mktemp -d) && trap 'rm -rf "$$folder"' EXIT && \
	  iverilog -g2012 -o "$$folder/response" $(MODEL_SOURCES) model/response.sv && \
	  vvp -n "$$folder/response" +parameters="$(PARAMETERS)"

# RECORDS
# Too long for CI, so run by hand and kept in the note Records of the filter. PARAMETERS names the
# model's parameter set. The transistor records run at tt, code 7, the code that typical trims to, on the extracted core.
.PHONY: records records-transistors records-plots

records: PARAMETERS ?= build/model/parameters_tt.txt
records: setup layout
	@mkdir -p build/records
	iverilog -g2012 -o build/records/records.vvp model/records.sv model/rasbiq.sv
	$(PYTHON) scripts/records.py model --simulation build/records/records.vvp --parameters $(PARAMETERS)

records-transistors: setup layout
	$(PYTHON) scripts/records.py transistors

records-plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plot_records.py build/records doc

clean:
	rm -rf build
