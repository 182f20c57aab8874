PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup chain layout frontend-drc test pytest signoff tables stimulus crossings plots datasheet

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# main job: the whole slice at tt
chain: setup layout
	signoff sim signoff/khurail.toml chain --corner tt

layout: setup
	$(PYTHON) layout/comparator.py build/gds/comparator.gds

# the kit's front-end rules, which signoff's DRC leaves out
frontend-drc: layout
	$(PYTHON) layout/frontend_drc.py build/gds/comparator.gds

test: setup layout frontend-drc pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

stimulus:
	$(PYTHON) -m khurail.stimulus bench

tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/tia_inverter.py
	$(PYTHON) sizing/delay.py

# crossings outside CI
crossings:
	$(PYTHON) sizing/crossings.py

plots: layout
	$(PYTHON) -m pip install --quiet matplotlib==3.10.0
	$(PYTHON) doc/plots.py
	$(KLAYOUT_PYTHON) layout/picture.py

# the datasheet's row table, from the last signoff run of signoff/khurail.toml
datasheet:
	$(PYTHON) doc/datasheet_rows.py
