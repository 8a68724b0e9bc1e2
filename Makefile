# LC VCO macro

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid layout merged model pictures rules paths crossings sim test pytest signoff datasheet clean

all: gmid layout merged model

# gm/ID tables of the sg13_lv devices
gmid: build/gmid/gmid_summary.md

build/gmid/gmid_summary.md: scripts/gmid_tables.py
	$(PYTHON) scripts/gmid_tables.py --out build/gmid --work build/work/gmid

# drawn blocks from the kit's PCells
KLAYOUT ?= klayout
LAYOUT_CELLS := vco_pair vco_varactor vco_bank
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

# The kit's PCell library writes its preprocessed modules into the temporary folder under
# fixed names and deletes them once loaded, so two KLayout runs at once (signoff builds the
# planted faults side by side) can delete each other's files; each run gets a folder of its own.
KLAYOUT_KIT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT)

build/gds/%.gds: layout/%.py layout/draw.py layout/sg13.py
	@mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT_KIT) -zz -rd cells=$* -r layout/draw.py

# extracted blocks with their fingers merged and their tank wiring resistance, for the
# whole-VCO runs
merged: $(LAYOUT_CELLS:%=build/merged/%.spice)

# tank wiring resistance of each drawn block, from its GDS and its declared paths
.PRECIOUS: build/paths/%.wires.json
build/paths/%.wires.json: build/gds/%.gds layout/%.py scripts/tank_paths.py
	PYTHONPATH=python:benches $(PYTHON) scripts/tank_paths.py $* --resistors build/paths

# Magic's own netlist is taken through a copy of the block's configuration without its
# extracted key, because signoff extract hands back the project's netlist where one is set.
build/merged/%.spice: build/gds/%.gds spice/%.spice scripts/merge_fingers.py \
		scripts/wire_resistors.py build/paths/%.wires.json
	@mkdir -p build/merged
	grep -v '^extracted' signoff/$*.toml > build/merged/$*.magic.toml
	$(SIGNOFF) extract build/merged/$*.magic.toml
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice spice/$*.spice build/merged/$*.fingers.spice
	$(PYTHON) scripts/wire_resistors.py build/merged/$*.fingers.spice build/paths/$*.wires.json $@

# behavioural model
OPENVAF ?= openvaf
model: build/model/lcvco.osdi

build/model/lcvco.osdi: model/lcvco.va
	@mkdir -p build/model
	$(OPENVAF) $< -o $@

# layout pictures for the documents, generated from the drawn blocks
pictures: layout
	@mkdir -p build/tmp/pictures
	TMPDIR=$(CURDIR)/build/tmp/pictures $(KLAYOUT_KIT) -zz -r layout/picture.py

# own latch-up tie and wide-metal spacing checks
rules: layout
	$(PYTHON) scripts/layout_rules.py $(LAYOUT_CELLS:%=build/gds/%.gds)

# tank wiring coverage, resistance, inductance and current density, with the legs loaded by
# the tank swing of an osc run at ff_hot and the bank's bits judged on its bank_q run at ss_hot.
# signoff sim exits non-zero on the osc run because function_tt, a row of tt alone, reads
# below its band at ff_hot; the script reads the run's log and fails on a missing figure.
PATHS_DECLARATIONS ?= layout
paths: layout merged
	-$(SIGNOFF) sim signoff/vco.toml osc --corner ff_hot -j 1 --out build/paths/osc_ff_hot
	$(SIGNOFF) sim signoff/vco_bank.toml bank_q --corner ss_hot -j 1 --out build/paths/bank_q_ss_hot
	PYTHONPATH=python:benches $(PYTHON) scripts/tank_paths.py --declarations $(PATHS_DECLARATIONS) \
		--osc-run build/paths/osc_ff_hot --bank-run build/paths/bank_q_ss_hot --pending signoff/pending

# crossing corners, outside CI
crossings: merged model
	$(PYTHON) scripts/crossings.py

# whole VCO at the typical corner, on the drawn blocks
sim: merged
	$(SIGNOFF) sim signoff/vco.toml osc --corner tt

test: all pytest rules paths signoff

pytest:
	PYTHONPATH=python:benches $(PYTHON) -m pytest -v tests

signoff:
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# datasheet runs, records and plots; SIGNOFF_RUN names a finished whole signoff run
# (default build/signoff)
datasheet: merged model
	PYTHONPATH=python:benches $(PYTHON) scripts/datasheet.py $(SIGNOFF_RUN)

clean:
	rm -rf build
