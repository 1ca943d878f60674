# ------------------------------------------------------------------
# Makefile  Kordo benches, tests and sign-off
# ------------------------------------------------------------------
SIGNOFF ?= signoff
MAGIC   ?= magic
CONFIG  := signoff/kordo.toml
DRAWN   := signoff/booster.toml signoff/level_shifter.toml signoff/transfer.toml
CORNER  ?= tt

.PHONY: all tools typical test check layout plots blocks clean

# ------------------------------------------------------------------
# Main job: start-up and steady state at the typical corner
# ------------------------------------------------------------------
all: typical

# The simulator, the kit and the sign-off command come with the machine.
tools:
	@command -v tclsh > /dev/null || { apt-get update -qq && apt-get install -y -qq tcl; }
	@command -v ngspice > /dev/null || { echo "error: ngspice is not installed" >&2; exit 1; }
	@command -v $(SIGNOFF) > /dev/null || { echo "error: $(SIGNOFF) is not installed" >&2; exit 1; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "error: PDK_ROOT does not hold sky130A" >&2; exit 1; }

# Both benches always run. signoff sim exits non-zero when a row is missed,
# so this target does too until every typical row is met.
typical: tools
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
check: test layout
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

# Picture of the drawn core, committed under doc/plots
plots: layout
	klayout -zz -r scripts/layout_png.py -rd out=doc/plots/core_layout.png \
	    -rd cells="level_shifter booster transfer"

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
# Records outside CI
# ------------------------------------------------------------------
# Long runs whose results are written into doc/notes by hand. Each
# target leaves its table under build/records.
.PHONY: crossings fairness substrate

crossings: tools layout
	tclsh scripts/crossings.tcl

fairness: tools
	tclsh scripts/fairness.tcl

substrate: tools
	tclsh scripts/substrate.tcl
