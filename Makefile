PYTHON ?= python3
VENV ?= .venv
CORNER ?= tt_025C_1v80
PROFILE ?= profiles/ten_years.toml
AGED ?= $(CORNER)_aged
HIDRIFT = $(VENV)/bin/hidrift
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
PROFILE_NAME = $(basename $(notdir $(PROFILE)))
PROCESS = $(firstword $(subst _, ,$(CORNER)))
MODELS = build/models/sky130_$(PROCESS).spice
# The flat copies that the tests include: the equivalence test runs tt, ss and ff
TEST_MODELS = $(sort $(MODELS) build/models/sky130_tt.spice build/models/sky130_ss.spice build/models/sky130_ff.spice)

# Each session leaves session.json last, so that file stands for the whole session
SOURCES := $(shell find hidrift -name '*.py' -o -name '*.lark') $(wildcard decks/*.sp cells/*.toml)
FRESH_DIR = build/lib/$(CORNER)
FRESH_LIB = $(FRESH_DIR)/hidrift_lpflow_$(CORNER).lib
FRESH = $(FRESH_DIR)/session.json
STRESS = build/aging/stress.csv
SESSION_DIR = build/aging/$(AGED)
SESSION = $(SESSION_DIR)/session.json
DERATES = $(SESSION_DIR)/derate_points.csv
AGED_DIR = build/lib/$(AGED)
AGED_LIB = $(AGED_DIR)/hidrift_lpflow_$(CORNER)_aged_$(PROFILE_NAME).lib
AGED_DONE = $(AGED_DIR)/session.json
VIEWS = build/aging/derates.csv
KIT_CORNER_LIB = $(KIT_LIB)/sky130_fd_sc_hd__$(CORNER).lib
# The committed libraries, per cell, and the committed ageing report of the default profile
COMMITTED = lib/hd
SAMPLE_REPORT = build/aging/report.sample.md
SAMPLE_RUN = make rebuild at the commit that holds this file

# With STEP=.ci/step each step prints its time
step = $(if $(STEP),$(STEP) $(1) )

.PHONY: all models library aged-session derates aged-library rd-check stress check-idvg check-points check-settled \
	check-capacitance check-constraints paths aged-check-points aged-check-capacitance aged-check-constraints test \
	derate-views aged-paths check-derate-rows slack aged-report check-derate report-sample libraries rebuild \
	test-nokit grid roundtrip report-checks mapping bench histograms signoff signoff-fresh signoff-aged ci clean

all: library stress aged-library derate-views

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# MODELS

# The flat copy of a model section, which every deck but the characterisation session includes. Its generator
# writes a make rule beside it that lists every kit file it was made from, so a kit update makes it again.
models: $(MODELS)
build/models/sky130_%.spice: $(VENV)/installed hidrift/spice/models.py
	$(call step,models-$*)$(HIDRIFT) models --section $*
-include $(wildcard build/models/*.d)

# SESSIONS AND LIBRARIES

library: $(FRESH)
$(FRESH): $(VENV)/installed $(SOURCES)
	$(call step,library)$(HIDRIFT) characterize --corner $(CORNER)

stress: $(STRESS)
$(STRESS): $(VENV)/installed $(SOURCES) $(PROFILE) $(MODELS)
	$(call step,stress)$(HIDRIFT) age stress --corner $(CORNER) --profile $(PROFILE)

aged-session: $(SESSION)
$(SESSION): $(STRESS) $(SOURCES)
	$(call step,aged-session)$(HIDRIFT) characterize --corner $(CORNER) --name $(AGED) \
		--netlists build/aging/netlists --profile $(PROFILE) --lib build/aging

derates: $(DERATES)
$(DERATES): $(FRESH) $(SESSION)
	$(call step,derates)$(HIDRIFT) age derates --fresh $(FRESH_LIB) \
		--aged $(SESSION_DIR)/hidrift_lpflow_$(AGED)_$(PROFILE_NAME)_direct.lib --out $@

aged-library: $(AGED_DONE)
$(AGED_DONE): $(DERATES)
	$(call step,aged-library)$(HIDRIFT) age library --corner $(CORNER) --fresh $(FRESH_DIR) --direct $(SESSION_DIR) \
		--derates $(DERATES) --profile $(PROFILE) --out $(AGED_DIR)

# derates.csv and derates.tcl from the two written libraries, and with RUN="..." the plot build/aging/derates.png
# titled with the run named
derate-views: $(VIEWS)
$(VIEWS): $(AGED_DONE) $(VENV)/plots-installed
	$(call step,derate-views)$(HIDRIFT) age views --fresh $(FRESH_LIB) --aged $(AGED_LIB) --out build/aging \
		$(if $(RUN),--png build/aging/derates.png --run "$(RUN)")

# CHECKS OF THE FRESH LIBRARY

check-points: $(FRESH)
	$(call step,check-points)$(HIDRIFT) check points --library $(FRESH_LIB) --points $(FRESH_DIR)/checkpoints.csv \
		--report $(FRESH_DIR)/checkpoints.report.csv

# isobufsrc_4 SLEEP->X rise, whose stack node settles only through leakage, and inputiso1p_1 A->X fall,
# which has no such node, each at a grid point of tt_025C_1v80
SETTLED_POINTS = sky130_fd_sc_hd__lpflow_isobufsrc_4:SLEEP:X:cell_rise:0.122474:0.00141285 \
	sky130_fd_sc_hd__lpflow_inputiso1p_1:A:X:cell_fall:0.122474:0.00131413

check-settled: $(FRESH) $(MODELS)
	$(call step,check-settled)$(HIDRIFT) check settled --library $(FRESH_LIB) --corner $(CORNER) \
		--out build/settled $(SETTLED_POINTS:%=--point %)

check-capacitance: $(FRESH) $(MODELS)
	$(call step,check-capacitance)$(HIDRIFT) check capacitance --library $(FRESH_LIB) --corner $(CORNER) \
		--out build/capacitance/$(CORNER) --report build/capacitance/$(CORNER)/report.csv

check-constraints: $(FRESH) $(MODELS)
	$(call step,check-constraints)$(HIDRIFT) check constraints --library $(FRESH_LIB) --corner $(CORNER) \
		--out build/constraint_bench/$(CORNER)

paths: $(FRESH) $(MODELS)
	$(call step,paths)$(HIDRIFT) check paths --library $(FRESH_LIB) --corner $(CORNER) --out build/paths

# CHECKS OF THE AGED LIBRARY

# the aged session's own runs at the midpoints and unseen points
aged-check-points: $(AGED_DONE)
	$(call step,aged-check-points)$(HIDRIFT) check points --library $(AGED_LIB) \
		--points $(SESSION_DIR)/checkpoints.csv --report $(AGED_DIR)/checkpoints.report.csv

# the benches simulate the aged netlists that session.json beside the aged library records
aged-check-capacitance: $(AGED_DONE) $(MODELS)
	$(call step,aged-check-capacitance)$(HIDRIFT) check capacitance --library $(AGED_LIB) --corner $(CORNER) \
		--out build/capacitance/$(AGED) --report build/capacitance/$(AGED)/report.csv

aged-check-constraints: $(AGED_DONE) $(MODELS)
	$(call step,aged-check-constraints)$(HIDRIFT) check constraints --library $(AGED_LIB) --corner $(CORNER) \
		--out build/constraint_bench/$(AGED)

aged-paths: $(AGED_DONE) paths $(MODELS)
	$(call step,aged-paths)$(HIDRIFT) check paths --library $(AGED_LIB) --corner $(CORNER) --out build/paths/aged \
		--beside build/paths/report.csv

check-derate-rows: $(VIEWS)
	$(call step,check-derate-rows)$(HIDRIFT) check derate-rows --fresh $(FRESH_LIB) --aged $(AGED_LIB) --csv $(VIEWS)

slack: $(VIEWS)
	$(call step,slack)$(HIDRIFT) check slack --fresh $(FRESH_LIB) --aged $(AGED_LIB) --derates build/aging/derates.tcl \
		--kit $(KIT_CORNER_LIB) --out build/slack

# reads what the stress stage, the R-D and Id-Vg checks, signoff, the check points, the paths and the slack check
# left in build/; RUN names the run
REPORT_INPUTS = --profile $(PROFILE) --stress $(STRESS) --idvg build/aging/idvg.csv --rd build/aging/rd_check.csv \
	--derates $(VIEWS) --tcl build/aging/derates.tcl --reference build/signoff/aged/models/reference.$(CORNER).csv \
	--points $(AGED_DIR)/checkpoints.report.csv --paths build/paths/report.csv \
	--aged-paths build/paths/aged/report.csv --slack build/slack/report.csv
REPORT_NEEDS = $(VIEWS) signoff-aged aged-check-points paths aged-paths slack check-idvg rd-check

aged-report: $(REPORT_NEEDS)
	$(if $(RUN),,$(error give RUN="..." to name the run in the report))
	$(call step,aged-report)$(HIDRIFT) age report $(REPORT_INPUTS) --run "$(RUN)" --out build/aging/report.md

# the same report as doc/aging_report.md names its run, which signoff's rebuilt check (signoff/fresh.toml)
# compares with the committed file
report-sample: $(REPORT_NEEDS)
	$(call step,report-sample)$(HIDRIFT) age report $(REPORT_INPUTS) --run "$(SAMPLE_RUN)" --out $(SAMPLE_REPORT)

# CHECKS OF BOTH

rd-check: $(VENV)/installed
	$(call step,rd-check)$(HIDRIFT) rd check

# self-contained: it writes its own aged netlists through the stress stage and runs its own transients
check-derate: $(VENV)/installed $(MODELS)
	$(call step,check-derate)$(HIDRIFT) check derate --corner $(CORNER) --profile $(PROFILE) --out build/derate_check

# reads what `make stress` leaves in build/aging
check-idvg: $(STRESS) $(MODELS)
	$(call step,check-idvg)$(HIDRIFT) check idvg --corner $(CORNER)

mapping: $(FRESH) $(AGED_DONE)
	$(call step,mapping)$(HIDRIFT) check mapping $(FRESH_LIB) $(AGED_LIB) --out build/mapping

test: $(VENV)/plots-installed $(TEST_MODELS)
	$(call step,test)$(VENV)/bin/python -m pytest -q

# The tests not marked kit, with PDK_ROOT unset and a PATH that holds only sh and python3, as on a machine
# without the kit or its tools
NOKIT_BIN = build/nokit/bin
test-nokit: $(VENV)/plots-installed
	rm -rf build/nokit
	mkdir -p $(NOKIT_BIN)
	ln -s "$$(command -v sh)" $(NOKIT_BIN)/sh
	ln -s "$$(command -v python3)" $(NOKIT_BIN)/python3
	$(call step,test-nokit)env -u PDK_ROOT PATH="$(CURDIR)/$(NOKIT_BIN)" $(VENV)/bin/python -m pytest -q \
		-p no:cacheprovider -m "not kit"

roundtrip: $(VENV)/installed
	$(call step,roundtrip)$(HIDRIFT) roundtrip $(KIT_LIB) --out build/roundtrip --jobs 2 --report build/roundtrip.csv

report-checks: roundtrip
	$(call step,report-checks)$(HIDRIFT) check report-checks --original $(KIT_LIB)/sky130_fd_sc_hd__$(CORNER).lib \
		--roundtrip build/roundtrip/sky130_fd_sc_hd__$(CORNER).lib --out build/report_checks

$(VENV)/bench-installed: $(VENV)/installed
	$(VENV)/bin/pip install --quiet -e '.[test,bench]'
	touch $@

bench: $(VENV)/bench-installed
	$(VENV)/bin/python bench/roundtrip.py

$(VENV)/plots-installed: $(VENV)/installed
	$(VENV)/bin/pip install --quiet -e '.[test,plots]'
	touch $@

grid: $(VENV)/installed $(MODELS)
	$(HIDRIFT) grid --corner $(CORNER)

# SIGNOFF

# SIGNOFF OPEN leaves every failing item on signoff/pending, so it passes here. signoff/fresh.toml holds the
# committed ageing report to the one just built, so signoff-fresh waits for the report's sample.
signoff-fresh: $(FRESH) report-sample
signoff-aged: $(AGED_DONE) $(STRESS)
signoff-fresh signoff-aged: signoff-%:
	mkdir -p build
	$(call step,signoff-$*)sh -c 'signoff run signoff/$*.toml > build/signoff.$*.out 2>&1'; \
		cat build/signoff.$*.out; tail -n 1 build/signoff.$*.out | grep -qE '^SIGNOFF (PASS|OPEN)'

signoff: signoff-fresh

# reads what signoff left in build/signoff/fresh; RUN names the run, e.g. RUN="CI run of commit abc1234"
histograms: $(VENV)/plots-installed signoff-fresh
	$(if $(RUN),,$(error give RUN="..." to name the run in the titles))
	$(call step,histograms)$(HIDRIFT) report histograms --reference build/signoff/fresh/models/reference.$(CORNER).csv \
		--run "$(RUN)" --text build/histograms/reference.$(CORNER).md --png build/histograms/reference.$(CORNER).png

# COMMITTED LIBRARIES

# the committed per-cell files merged into build/lib/hd/, with no simulator
libraries: $(VENV)/installed $(wildcard $(COMMITTED)/*/cells/*.lib)
	rm -rf build/lib/hd
	mkdir -p build/lib/hd/$(CORNER) build/lib/hd/$(AGED)
	$(call step,libraries)$(HIDRIFT) merge build/lib/hd/$(CORNER)/$(notdir $(FRESH_LIB)) $(COMMITTED)/$(CORNER)/cells/*.lib
	$(HIDRIFT) merge build/lib/hd/$(AGED)/$(notdir $(AGED_LIB)) $(COMMITTED)/$(AGED)/cells/*.lib

# every session run again, and lib/ and doc/aging_report.md written from them
rebuild: library aged-library report-sample
	rm -rf $(COMMITTED)/$(CORNER) $(COMMITTED)/$(AGED)
	mkdir -p $(COMMITTED)/$(CORNER)/cells $(COMMITTED)/$(AGED)/cells
	cp $(FRESH_DIR)/cells/*.lib $(COMMITTED)/$(CORNER)/cells/
	cp $(AGED_DIR)/cells/*.lib $(COMMITTED)/$(AGED)/cells/
	cp $(SAMPLE_REPORT) doc/aging_report.md

# CI

# The two sessions come first, so that they start together and the rest runs beside them
ci: library aged-session test test-nokit rd-check check-idvg report-checks check-points check-settled check-capacitance \
	check-constraints paths signoff-fresh histograms aged-check-points aged-check-capacitance aged-check-constraints \
	mapping signoff-aged derate-views check-derate-rows aged-paths slack aged-report check-derate report-sample \
	libraries

clean:
	rm -rf build
