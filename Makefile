# ----------------------------------------------------------------------------
# Makefile  Build, benches and sign-off of restap
# ----------------------------------------------------------------------------

CONFIG  := signoff/restap.toml
BUILD   := build
COSIM   := $(BUILD)/rtl/trim_cosim.so
PYTHON  ?= python3
JOBS    ?= $(shell nproc)

.PHONY: all rtl layout flow test unit signoff pending trim mismatch decompose model-curv plots bench logic reset clean

all: rtl layout

# Verilator image of the trim logic for ngspice's d_cosim
rtl: $(COSIM)

$(COSIM): rtl/trim_cosim.v rtl/trim_search.sv
	mkdir -p $(dir $@)
	echo "set num_threads=1" > $(dir $@).spiceinit
	cd $(dir $@) && ngspice vlnggen -- $(abspath rtl/trim_cosim.v) $(abspath rtl/trim_search.sv) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f $@

# Whole check: unit tests, the flow, both sign-off runs and the open list
test: rtl layout unit signoff pending

# pytest is fetched on a machine that lacks it, so the command stands alone
unit:
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

# The flow is made by the first of the flow, logic and reset benches
signoff: rtl layout
	signoff run $(CONFIG) -j $(JOBS)
	signoff run signoff/bg_core.toml -j $(JOBS)

# Stock ORFS flow of the trim logic. It leaves the gate-level netlist in
# build/flow, which the logic benches read.
flow: $(BUILD)/flow/trim_search_final.v

# The flow bench calls this target too, so a run that is current is not made twice
$(BUILD)/flow/trim_search_final.v: rtl/trim_search.sv flow/config.mk flow/trim_search.sdc flow/run.sh flow/corner_sta.tcl
	flow/run.sh

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# Trim of the whole macro at the typical corner
trim: rtl layout
	signoff sim $(CONFIG) trim --corner tt

# Trim at every corner over 50 mismatch samples of another seed than CI's.
# It runs outside CI (about 150 trim runs), and the range document keeps its result.
MISMATCH_SEED    ?= 2027
MISMATCH_SAMPLES ?= 50
mismatch: rtl layout
	signoff sim $(CONFIG) trim --corner tt,ss_cold,ff_hot --at temp=27 --samples $(MISMATCH_SAMPLES) \
	    --seed $(MISMATCH_SEED) -j $(JOBS) --out $(BUILD)/mismatch > $(BUILD)/mismatch.txt; \
	    status=$$?; cat $(BUILD)/mismatch.txt; exit $$status

# Slope spread of VREF split by device group, outside CI. The slope bench
# runs on the schematic over 30 samples at tt, once with every draw and once
# for each group with that group's draw removed; the range document keeps
# the table that it prints.
decompose:
	$(PYTHON) benches/decompose.py --out $(BUILD)/decompose -j $(JOBS)

# Model check at the three CURV codes other than the production code of
# benches/curv.inc, outside CI. The fit stays at the production code, and the
# check codes 10, 25 and 42 run at each other CURV code at every corner.
# MODEL_CURV_FLAGS=--schematic runs it on the schematic, without the layout.
PRODUCTION_CURV  := $(shell sed -n 's/^\.param curv *= *\([0-3]\) *$$/\1/p' benches/curv.inc)
OTHER_CURV       := $(shell echo $(filter-out $(PRODUCTION_CURV),0 1 2 3) | tr ' ' ,)
MODEL_CURV_FLAGS ?=
model-curv: $(if $(findstring --schematic,$(MODEL_CURV_FLAGS)),,layout)
	@test "$(words $(PRODUCTION_CURV))" = 1 || { echo "benches/curv.inc sets no single CURV code"; exit 1; }
	mkdir -p $(BUILD)
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --at curv=$(OTHER_CURV) $(MODEL_CURV_FLAGS) \
	    -j $(JOBS) --out $(BUILD)/model_curv > $(BUILD)/model_curv.txt; \
	    status=$$?; cat $(BUILD)/model_curv.txt; exit $$status

# Datasheet plots in doc/, outside CI. The trim bench runs at 27 C over the
# corners and a few samples, with the tester on the pad in every run, so the
# floating-pad row adds no runs. The other benches run each corner at its own
# supply and temperature, which keeps the range rows from adding crossings.
# A missed row (the headline error is open) makes signoff sim exit non-zero,
# so its status is ignored here, and plots.py fails on any missing curve.
PLOT_SAMPLES ?= 3
PLOT_JOBS    ?= 2
plots: rtl layout
	-signoff sim $(CONFIG) trim --corner tt,ss_cold,ff_hot --at temp=27 --at tester=1k --samples $(PLOT_SAMPLES) \
	    -j $(PLOT_JOBS) --out $(BUILD)/plots/trim
	-signoff sim $(CONFIG) psrr load startup --corner tt --at vdd=1.8 --at temp=27 \
	    -j $(PLOT_JOBS) --out $(BUILD)/plots/tt
	-signoff sim $(CONFIG) psrr load startup --corner ss_cold --at vdd=1.62 --at temp=-40 \
	    -j $(PLOT_JOBS) --out $(BUILD)/plots/ss_cold
	-signoff sim $(CONFIG) psrr load startup --corner ff_hot --at vdd=1.98 --at temp=125 \
	    -j $(PLOT_JOBS) --out $(BUILD)/plots/ff_hot
	-signoff sim $(CONFIG) core_trim_steps --corner tt,ss_cold,ff_hot --at temp=27 \
	    -j $(PLOT_JOBS) --out $(BUILD)/plots/steps
	-signoff sim $(CONFIG) slope --corner tt,ss_cold,ff_hot --at curv=0,1,2,3 \
	    -j $(PLOT_JOBS) --out $(BUILD)/plots/curv
	$(PYTHON) doc/plots.py $(BUILD)/plots doc

# One bench at one corner: make bench BENCH=psrr CORNER=tt
BENCH  ?= trim
CORNER ?= tt
bench: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Trim search in Icarus, on the RTL and on the flow's gate-level netlist
NETLIST ?= $(BUILD)/flow/trim_search_final.v
logic: flow
	tests/logic/run.sh logic --netlist $(NETLIST)

reset: flow
	tests/logic/run.sh reset --netlist $(NETLIST)

clean:
	rm -rf $(BUILD)

# Layout of the bandgap core, from an empty folder so that no stale cell is read
layout:
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../layout/bg_core.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	test -f $(BUILD)/layout/bg_core.gds
