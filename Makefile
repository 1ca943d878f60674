# ------------------------------------------------------------------
# Makefile  Kordo benches, tests and sign-off
# ------------------------------------------------------------------
SIGNOFF ?= signoff
MAGIC   ?= magic
CONFIG  := signoff/kordo.toml
DRAWN   := signoff/booster.toml signoff/level_shifter.toml signoff/transfer.toml \
           signoff/plate_driver.toml signoff/nonoverlap.toml signoff/flying_cap.toml
CORNER  ?= tt

.PHONY: all tools typical test check layout merged plots blocks clean

# ------------------------------------------------------------------
# Main job: start-up and steady state at the typical corner
# ------------------------------------------------------------------
all: typical

# The simulator, the kit and the sign-off command come with the machine.
tools:
	@command -v tclsh > /dev/null || { apt-get update -qq && apt-get install -y -qq tcl; }
	@command -v iverilog > /dev/null || { apt-get update -qq && apt-get install -y -qq iverilog; }
	@command -v ngspice > /dev/null || { echo "error: ngspice is not installed" >&2; exit 1; }
	@command -v $(SIGNOFF) > /dev/null || { echo "error: $(SIGNOFF) is not installed" >&2; exit 1; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "error: PDK_ROOT does not hold sky130A" >&2; exit 1; }

# Both benches always run. signoff sim exits non-zero when a row is missed,
# so this target does too until every typical row is met. The drawn blocks
# are simulated from their extracted layouts, so they are drawn first.
typical: tools merged
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) startup --corner tt || status=1; \
	$(SIGNOFF) sim $(CONFIG) steady --corner tt || status=1; \
	exit $$status

# ------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------
test: tools
	tclsh tests/all.tcl

# Every configuration runs, and the target fails if any of them fails.
check: test merged
	@status=0; \
	for config in $(CONFIG) $(DRAWN); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------
# Layout of the drawn blocks, into build/layout
# ------------------------------------------------------------------
layout: tools
	@command -v $(MAGIC) > /dev/null || { echo "error: $(MAGIC) is not installed" >&2; exit 1; }
	$(MAGIC) -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/core.tcl < /dev/null

# Kordo simulates Magic's extraction of each drawn cell with its
# parallel fingers merged into one device (scripts/merge_fingers.tcl),
# which cuts a transient's CPU time by about 40 % and moves VOUT by
# under 0.1 mV. The mismatch samples draw their random numbers in
# another order.
# The flying capacitor has no MOS, so Magic's own extraction is used.
MERGED := nonoverlap plate_driver level_shifter booster transfer

merged: layout
	$(SIGNOFF) extract signoff/extract.toml $(MERGED)
	@for cell in $(MERGED); do \
	    tclsh scripts/merge_fingers.tcl build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# Pictures of the drawn cells, committed under doc/plots. A flying
# capacitor array dwarfs the other cells, so it has a picture of its own.
plots: layout
	klayout -zz -r scripts/layout_png.py -rd out=doc/plots/core_layout.png \
	    -rd cells="level_shifter booster transfer nonoverlap plate_driver"
	klayout -zz -r scripts/layout_png.py -rd out=doc/plots/flying_cap_layout.png \
	    -rd cells="flying_cap" -rd size=600x760

# ------------------------------------------------------------------
# Block benches at one corner, outside sign-off
# ------------------------------------------------------------------
BLOCK_BENCHES := $(basename $(notdir $(wildcard bench/blocks/*.sp)))

blocks: tools
	@for bench in $(BLOCK_BENCHES); do \
	    tclsh scripts/blockbench.tcl $$bench $(CORNER) || exit 1; \
	done

clean:
	rm -rf build

# ------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_PARAMS  := $(MODEL_CORNERS:%=build/model/%.param)

.PHONY: model loadstep spectrum loadstep-compare model-tools

model-tools: tools
	@command -v iverilog > /dev/null || { apt-get update -qq && apt-get install -y -qq iverilog; }
	@command -v gnuplot > /dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }

# The model bench at every corner, one after another. Each corner's
# parameters and log stay in build/model for the records below. The
# testbench's delays are options read at run time, which Verilator's
# lint can only take as possibly zero.
model: model-tools merged
	@command -v verilator > /dev/null || { echo "error: verilator is not installed" >&2; exit 1; }
	verilator --lint-only -Wall -Wno-ZERODLY --timing --top-module kordo_model_tb \
	    model/kordo_model_tb.sv model/kordo_model.sv
	@rm -f $(MODEL_PARAMS)
	@status=0; \
	for corner in $(MODEL_CORNERS); do \
	    SIGNOFF=$(SIGNOFF) tclsh model/corner.tcl $$corner || status=1; \
	done; \
	exit $$status

build/model/%.param: | model-tools merged
	SIGNOFF=$(SIGNOFF) tclsh model/corner.tcl $*

# Records too long for CI, from the model at each corner's parameters
loadstep: model-tools $(MODEL_PARAMS)
	tclsh model/loadstep.tcl $(MODEL_CORNERS)

spectrum: model-tools $(MODEL_PARAMS)
	tclsh model/spectrum.tcl $(MODEL_CORNERS)

# The model's load step beside a transistor one at each corner, the
# three transistor runs side by side
loadstep-compare: model-tools merged $(MODEL_PARAMS)
	SIGNOFF=$(SIGNOFF) tclsh model/loadstep_compare.tcl $(MODEL_CORNERS)

# ------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------
# The load sweep is 30 steady runs, about an hour on one core, so it
# stays out of check. curves-plot redraws from the runs in build/curves.
CURVES := build/curves

.PHONY: curves curves-plot

curves: tools merged
	tclsh scripts/curves_sweep.tcl $(CURVES)
	tclsh scripts/curves_waves.tcl $(CURVES)
	$(MAKE) curves-plot

curves-plot:
	@command -v gnuplot > /dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }
	@mkdir -p doc/plots
	gnuplot -e "dir='$(CURVES)'; out='doc/plots'" scripts/curves.gp

# ------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------
# Long runs whose results are recorded in doc/notes. Each target
# leaves its table under build/records.
.PHONY: crossings fairness substrate substrate-wells

# CROSSINGS takes a subset, for example CROSSINGS="--only bounce --corners fs".
crossings: tools merged
	tclsh scripts/crossings.tcl $(CROSSINGS)

fairness: tools merged
	tclsh scripts/fairness.tcl

substrate: tools merged
	tclsh scripts/substrate.tcl

# The start-up with the transfer wells switched, on a patched copy of
# the tree under build/records/wells
WELLS := build/records/wells

substrate-wells: tools
	rm -rf $(WELLS) && mkdir -p $(WELLS)
	git archive HEAD | tar -x -C $(WELLS)
	patch -s -p1 -d $(WELLS) < bench/records/switched_wells.patch
	cd $(WELLS) && tclsh scripts/substrate.tcl startup
