PYTHON ?= python3
VENV ?= .venv
CORNER ?= tt_025C_1v80
HIDRIFT = $(VENV)/bin/hidrift
LIBDIR = build/lib/$(CORNER)
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

.PHONY: all library check-points test grid roundtrip report-checks bench signoff clean

all: library

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

library: $(VENV)/installed
	$(HIDRIFT) characterize --corner $(CORNER)

check-points: $(VENV)/installed
	$(HIDRIFT) check points --library $(LIBDIR)/hidrift_lpflow_$(CORNER).lib \
		--points $(LIBDIR)/checkpoints.csv --report $(LIBDIR)/checkpoints.report.csv

test: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q

roundtrip: $(VENV)/installed
	$(HIDRIFT) roundtrip $(KIT_LIB) --out build/roundtrip --jobs 2 --report build/roundtrip.csv

# reads the copy that `make roundtrip` leaves in build/roundtrip
report-checks: $(VENV)/installed
	$(HIDRIFT) check report-checks --original $(KIT_LIB)/sky130_fd_sc_hd__$(CORNER).lib \
		--roundtrip build/roundtrip/sky130_fd_sc_hd__$(CORNER).lib --out build/report_checks

$(VENV)/bench-installed: $(VENV)/installed
	$(VENV)/bin/pip install --quiet -e '.[test,bench]'
	touch $@

bench: $(VENV)/bench-installed
	$(VENV)/bin/python bench/roundtrip.py

grid: $(VENV)/installed
	$(HIDRIFT) grid --corner $(CORNER)

signoff:
	signoff run signoff/fresh.toml

clean:
	rm -rf build
