# LC VCO macro

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid sim test pytest signoff clean

all: gmid

# gm/ID tables of the sg13_lv devices
gmid: build/gmid/gmid_summary.md

build/gmid/gmid_summary.md: scripts/gmid_tables.py
	$(PYTHON) scripts/gmid_tables.py --out build/gmid --work build/work/gmid

# whole VCO at the typical corner
sim:
	$(SIGNOFF) sim signoff/vco.toml osc --corner tt

test: all pytest signoff

pytest:
	PYTHONPATH=python $(PYTHON) -m pytest -v tests

signoff:
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
