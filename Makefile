# ----------------------------------------------------------------------------
# Makefile  Build, benches and sign-off of restap
# ----------------------------------------------------------------------------

CONFIG  := signoff/restap.toml
BUILD   := build
COSIM   := $(BUILD)/rtl/trim_cosim.so
PYTHON  ?= python3
JOBS    ?= $(shell nproc)

.PHONY: all rtl test unit signoff pending trim bench layout clean

all: rtl

# Verilator image of the trim logic for ngspice's d_cosim
rtl: $(COSIM)

$(COSIM): rtl/trim_cosim.v rtl/trim_search.sv
	mkdir -p $(dir $@)
	echo "set num_threads=1" > $(dir $@).spiceinit
	cd $(dir $@) && ngspice vlnggen -- $(abspath rtl/trim_cosim.v) $(abspath rtl/trim_search.sv) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f $@

# Whole check: unit tests, the sign-off run and the open list
test: rtl unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# Trim of the whole macro at the typical corner
trim: rtl
	signoff sim $(CONFIG) trim --corner tt

# One bench at one corner: make bench BENCH=psrr CORNER=tt
BENCH  ?= trim
CORNER ?= tt
bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf $(BUILD)

# Layout of the bandgap core, from an empty folder so that no stale cell is read
layout:
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../layout/bg_core.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	test -f $(BUILD)/layout/bg_core.gds
