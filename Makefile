PYTHON ?= python3
VENV ?= .venv
CORNER ?= tt_025C_1v80
PROFILE ?= profiles/ten_years.toml
HIDRIFT = $(VENV)/bin/hidrift
LIBDIR = build/lib/$(CORNER)
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

.PHONY: all library rd-check stress check-idvg check-points check-settled check-capacitance check-constraints paths test grid roundtrip report-checks mapping bench histograms signoff clean

all: library stress

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

library: $(VENV)/installed
	$(HIDRIFT) characterize --corner $(CORNER)

rd-check: $(VENV)/installed
	$(HIDRIFT) rd check

stress: $(VENV)/installed
	$(HIDRIFT) age stress --corner $(CORNER) --profile $(PROFILE)

# reads what `make stress` leaves in build/aging
check-idvg: $(VENV)/installed
	$(HIDRIFT) check idvg --corner $(CORNER)

check-points: $(VENV)/installed
	$(HIDRIFT) check points --library $(LIBDIR)/hidrift_lpflow_$(CORNER).lib \
		--points $(LIBDIR)/checkpoints.csv --report $(LIBDIR)/checkpoints.report.csv

# isobufsrc_4 SLEEP->X rise, whose stack node settles only through leakage, and inputiso1p_1 A->X fall,
# which has no such node, each at a grid point of tt_025C_1v80
SETTLED_POINTS = sky130_fd_sc_hd__lpflow_isobufsrc_4:SLEEP:X:cell_rise:0.122474:0.00141285 \
	sky130_fd_sc_hd__lpflow_inputiso1p_1:A:X:cell_fall:0.122474:0.00131413

check-settled: $(VENV)/installed
	$(HIDRIFT) check settled --library $(LIBDIR)/hidrift_lpflow_$(CORNER).lib --corner $(CORNER) \
		--out build/settled $(SETTLED_POINTS:%=--point %)

check-capacitance: $(VENV)/installed
	$(HIDRIFT) check capacitance --library $(LIBDIR)/hidrift_lpflow_$(CORNER).lib --corner $(CORNER) \
		--out build/capacitance --report build/capacitance/report.csv

check-constraints: $(VENV)/installed
	$(HIDRIFT) check constraints --library $(LIBDIR)/hidrift_lpflow_$(CORNER).lib --corner $(CORNER) \
		--out build/constraint_bench

paths: $(VENV)/installed
	$(HIDRIFT) check paths --library $(LIBDIR)/hidrift_lpflow_$(CORNER).lib --corner $(CORNER) --out build/paths

test: $(VENV)/plots-installed
	$(VENV)/bin/python -m pytest -q

roundtrip: $(VENV)/installed
	$(HIDRIFT) roundtrip $(KIT_LIB) --out build/roundtrip --jobs 2 --report build/roundtrip.csv

# reads the copy that `make roundtrip` leaves in build/roundtrip
report-checks: $(VENV)/installed
	$(HIDRIFT) check report-checks --original $(KIT_LIB)/sky130_fd_sc_hd__$(CORNER).lib \
		--roundtrip build/roundtrip/sky130_fd_sc_hd__$(CORNER).lib --out build/report_checks

# every library that hidrift has written
mapping: $(VENV)/installed
	$(HIDRIFT) check mapping $(wildcard build/lib/*/hidrift_lpflow_*.lib) --out build/mapping

$(VENV)/bench-installed: $(VENV)/installed
	$(VENV)/bin/pip install --quiet -e '.[test,bench]'
	touch $@

bench: $(VENV)/bench-installed
	$(VENV)/bin/python bench/roundtrip.py

$(VENV)/plots-installed: $(VENV)/installed
	$(VENV)/bin/pip install --quiet -e '.[test,plots]'
	touch $@

# reads what `make signoff` leaves in build/signoff; RUN names the run, e.g. RUN="CI run of commit abc1234"
histograms: $(VENV)/plots-installed
	$(if $(RUN),,$(error give RUN="..." to name the run in the titles))
	$(HIDRIFT) report histograms --reference build/signoff/fresh/models/reference.$(CORNER).csv \
		--run "$(RUN)" --text build/histograms/reference.$(CORNER).md --png build/histograms/reference.$(CORNER).png

grid: $(VENV)/installed
	$(HIDRIFT) grid --corner $(CORNER)

signoff:
	signoff run signoff/fresh.toml

clean:
	rm -rf build
