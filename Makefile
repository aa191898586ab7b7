PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff layout plots bench sweep-convert sweep-gainsolve crossed crossed-psrr crossed-convert clock-stop pending clean

# whole converter at typical, one 16-sample chunk; make sweep-convert converts the whole record
sim:
	signoff sim signoff/adc.toml convert --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the drawn core: one Magic script draws ota_cal and mdac_cal and fails on any error of Magic's own rules
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	$(PYTHON_EXE) layout/extblock.py build/layout/ota_cal.gds ota_cal

# doc/layout_*.png from the drawn cells
plots: layout
	$(PYTHON_EXE) layout/plot.py ota_cal mdac_cal

test: unit signoff

# one bench at one corner: make bench BENCH=settle CORNER=slow
BENCH ?= settle
CORNER ?= tt
bench:
	signoff sim signoff/adc.toml $(BENCH) --corner $(CORNER)

# sweeps too long for CI; the README records the last run of each
sweep-convert:
	RADIX_SWEEP=1 signoff sim signoff/adc.toml convert --corner tt,slow,fast --out build/sweep-convert

sweep-gainsolve:
	RADIX_SWEEP=1 signoff sim signoff/adc.toml gainsolve --corner tt --samples 10 --out build/sweep-gainsolve

# crossings of process and passives with the supply and temperature range (signoff/crossed), outside CI;
# the note Crossed corners records the last run
CROSSED = ss_hot,ff_cold,ff_wcs,ss_bcs
crossed:
	signoff sim signoff/crossed/crossed.toml startup offset stability settle --corner $(CROSSED) --samples 0 -j 2 --out build/crossed

crossed-psrr:
	signoff sim signoff/crossed/crossed.toml psrr --corner $(CROSSED) -j 1 --out build/crossed-psrr

# one simulation per corner at a time, two corners side by side
crossed-convert:
	RADIX_WORKERS=1 signoff sim signoff/crossed/crossed.toml convert --corner $(CROSSED) -j 2 --out build/crossed-convert

# reduced deck of the converter's time-step stop, outside CI (Design failures, "Time step collapse at
# the clock edges"); with the 2 ns step limit it keeps, it prints "timestep too small"
clock-stop:
	rm -rf build/clock-stop && mkdir -p build/clock-stop
	ln -s $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models build/clock-stop/models
	ln -s $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice build/clock-stop/
	(echo 'set num_threads=1'; cat $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit) > build/clock-stop/.spiceinit
	cp cells/clkgen.spice tests/cases/clock_supply_stop.sp build/clock-stop/
	cd build/clock-stop && PDK=ihp-sg13g2 ngspice -b clock_supply_stop.sp 2>&1 | grep -E "Timestep too small|Total analysis time"

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
