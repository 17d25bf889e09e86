CONFIG := signoff/tetrel.toml
BENCH ?= dc
CORNER ?= tt
PYTHON ?= python3

.PHONY: all test check sim pending block crossings

all:
	signoff run $(CONFIG) || true
	@cat build/signoff/tetrel/spec/table.md

test:
	$(PYTHON) -m pytest -q tests

check: test
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pending:
	@cat signoff/pending

block:
	bench/blocks/run $(DECK) $(CORNER)

crossings:
	$(PYTHON) bench/crossings.py
