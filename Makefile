PYTHON ?= python3
VENV ?= .venv
CORNER ?= tt_025C_1v80
HIDRIFT = $(VENV)/bin/hidrift
LIBDIR = build/lib/$(CORNER)

.PHONY: all library check-points test grid signoff clean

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

grid: $(VENV)/installed
	$(HIDRIFT) grid --corner $(CORNER)

signoff:
	signoff run signoff/fresh.toml

clean:
	rm -rf build
