CONFIG := signoff/tetrel.toml
DRAWN := tetrel_pass tetrel_div tetrel_comp tetrel_gbuf tetrel_fvf tetrel_bias tetrel_start tetrel_ea
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BENCH ?= dc
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
RUN ?= build/signoff/tetrel

.PHONY: all test check sim pending block crossings layout blocks datasheet stability-map

# the table is printed whatever the verdict, and make exits with signoff's status
all: layout
	@status=0; signoff run $(CONFIG) || status=$$?; \
	cat build/signoff/tetrel/spec/table.md || [ $$status -ne 0 ] || status=1; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

check: test layout
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	$(MAKE) blocks
	signoff run $(CONFIG)

# every drawn leaf from its script, then the top cell that joins them; magic runs from the project's root
layout: $(DRAWN:%=build/layout/%.gds) build/layout/tetrel_ldo.gds

build/layout/tetrel_ldo.gds: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	$(MAGIC) $< </dev/null

# drc, lvs, extraction and the own row of each drawn leaf and of the top cell
blocks: layout
	@status=0; for cell in $(DRAWN) tetrel_ldo; do signoff run signoff/$$cell.toml || status=1; done; exit $$status

# the datasheet's picture of the assembled layout
doc/layout.png: build/layout/tetrel_ldo.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pending:
	@cat signoff/pending

block:
	bench/blocks/run $(DECK) $(CORNER)

crossings:
	$(PYTHON) bench/crossings.py

# tables, curves and the README's results from the last signoff run; it simulates nothing
datasheet:
	$(PYTHON) -m meas.datasheet $(RUN)

# the model over the dense grid at nine corners, then the committed table and picture
stability-map: layout
	signoff run bench/map.toml || true
	$(PYTHON) -m model.map
