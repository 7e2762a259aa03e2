# toksar build and test

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/regfile_2w4r.toml
PREDICT := build/predict
OFFSET_CORNERS := tt ss_cold ff_hot

.PHONY: all netlists layouts rules benches test pytest signoff predict compare clean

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

# Check the drawn layouts for the front-end rules that sign-off's deck leaves out
rules:
	$(PY) -m toksar.layout.rules build/gds/*.gds

# Render the generated sign-off testbenches, which are committed
benches:
	$(PY) -m toksar.benches benches

# Build, run the tests and sign off, each timed, then show what stays open
test: $(VENV)/installed
	@start=$$(date +%s); status=0; $(MAKE) --no-print-directory netlists layouts rules || status=$$?; \
	echo "test: netlists, layouts and rules took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); status=0; $(PY) -m pytest -q tests || status=$$?; \
	echo "test: python tests took $$(( $$(date +%s) - start )) s"; exit $$status
	@start=$$(date +%s); status=0; signoff run $(CONFIG) || status=$$?; \
	echo "test: signoff took $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); compared=0; $(MAKE) --no-print-directory predict compare || compared=$$?; \
	echo "test: prediction and comparison took $$(( $$(date +%s) - start )) s"; \
	echo "signoff/pending:"; cat signoff/pending; [ $$status -eq 0 ] && exit $$compared; exit $$status

# Predict every row from the reduced testbenches
predict:
	$(PY) -m toksar.predict run --folder $(PREDICT) --output $(PREDICT)/predictions.csv

# Compare the predictions with the last sign-off run, with the mismatch-off offset from signoff sim
compare:
	@mkdir -p $(PREDICT)
	@for corner in $(OFFSET_CORNERS); do \
	  signoff sim $(CONFIG) offset --corner $$corner --samples 0 > $(PREDICT)/offset_$$corner.txt || exit 2; done
	$(PY) -m toksar.predict compare --values build/signoff/regfile_2w4r/spec/values.csv \
	  --predictions $(PREDICT)/predictions.csv --offset $(foreach corner,$(OFFSET_CORNERS),$(PREDICT)/offset_$(corner).txt) \
	  --report $(PREDICT)/agreement.txt

pytest:
	$(PY) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
