PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff bench sweep-convert sweep-gainsolve pending clean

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

# sweeps too long for CI; the README records the last run of each
sweep-convert:
	RADIX_SWEEP=1 signoff sim signoff/adc.toml convert --corner slow,fast --out build/sweep-convert

sweep-gainsolve:
	RADIX_SWEEP=1 signoff sim signoff/adc.toml gainsolve --corner tt --samples 10 --out build/sweep-gainsolve

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
