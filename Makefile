PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := comparator tia limamp
# cells whose extraction the slice simulates with parallel fingers merged
MERGED := comparator limamp

.PHONY: setup chain layout frontend-drc test pytest signoff tables stimulus crossings limamp-rc plots datasheet

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# main job: the whole slice at tt
chain: setup layout
	signoff sim signoff/khurail.toml chain --corner tt

# each script writes its cell's GDS and LEF
layout: setup
	@for cell in $(DRAWN); do \
		echo "$(PYTHON) layout/$$cell.py build/gds/$$cell.gds"; \
		$(PYTHON) layout/$$cell.py build/gds/$$cell.gds || exit 1; \
	done
	@for cell in $(MERGED); do \
		echo "signoff extract signoff/$$cell.toml $$cell"; \
		signoff extract signoff/$$cell.toml $$cell >/dev/null || exit 1; \
		$(PYTHON) layout/fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# the kit's front-end rules, which signoff's DRC leaves out
frontend-drc: layout
	@for cell in $(DRAWN); do \
		echo "$(PYTHON) layout/frontend_drc.py build/gds/$$cell.gds"; \
		$(PYTHON) layout/frontend_drc.py build/gds/$$cell.gds || exit 1; \
	done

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

# the post-amplifier's offset with no mismatch, extracted with wire resistance and, beside it,
# capacitance only; outside CI
limamp-rc: layout
	@for corner in tt ss_cold; do \
		for parasitics in rc c; do \
			signoff sim layout/limamp_rc.toml limamp_offset --corner $$corner --samples 0 -D parasitics=$$parasitics \
				--out build/limamp_rc/$$parasitics.$$corner || exit 1; \
		done; \
	done

# crossings outside CI
crossings:
	$(PYTHON) sizing/crossings.py

plots: layout
	$(PYTHON) -m pip install --quiet matplotlib==3.10.0
	$(PYTHON) doc/plots.py
	$(KLAYOUT_PYTHON) layout/picture.py $(DRAWN)

# the datasheet's row table, from the last signoff run of signoff/khurail.toml
datasheet:
	$(PYTHON) doc/datasheet_rows.py
