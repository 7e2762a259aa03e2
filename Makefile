# toksar build and test

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/regfile_2w4r.toml

.PHONY: all netlists layouts benches test pytest signoff clean

all: $(VENV)/installed netlists layouts

# Create the environment and install toksar
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

# Render schematics and draw layouts
netlists:
	$(PY) -m toksar.netlist build/cells

layouts:
	$(PY) -m toksar.layout build/gds

# Render the generated sign-off testbenches, which are committed
benches:
	$(PY) -m toksar.benches benches

# Build, run the tests and sign off, each timed, then show what stays open
test: $(VENV)/installed
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory netlists layouts || status=$$?; \
	echo "test: netlists and layouts took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); status=0; $(PY) -m pytest -q tests || status=$$?; \
	echo "test: python tests took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); status=0; signoff run $(CONFIG) || status=$$?; \
	echo "test: signoff took $$(( $$(date +%s) - start )) s"; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

pytest:
	$(PY) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
