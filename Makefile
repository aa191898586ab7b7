PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff bench pending clean

# whole converter at typical
sim:
	signoff sim signoff/adc.toml convert --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff

# one bench at one corner: make bench BENCH=settle CORNER=slow
BENCH ?= settle
CORNER ?= tt
bench:
	signoff sim signoff/adc.toml $(BENCH) --corner $(CORNER)

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
