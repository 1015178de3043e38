SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/vfc_counter.sv rtl/vfc_counter_cosim.sv
JOBS ?= 3

.PHONY: all setup rtl layout layout-plot sim check patches swing blocks crossings flow test plots clean

all: rtl

setup:
	bash scripts/setup.sh

build/rtl/vfc_counter_cosim.vvp: $(RTL) | setup
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

rtl: build/rtl/vfc_counter_cosim.vvp

# the drawn core, always redrawn from its script
layout: setup
	mkdir -p build/layout
	rm -f build/layout/vfc_core.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/vfc_core.tcl < /dev/null > magic.log 2>&1
	! grep -E "^Error|must be at least" build/layout/magic.log
	test -s build/layout/vfc_core.gds

# plot of the drawn core for the documents
layout-plot: layout
	klayout -zz -r scripts/layout_plot.py -rd gds=build/layout/vfc_core.gds -rd png=doc/layout.png

# transfer table of the converter at typical
sim: rtl
	signoff sim signoff/vfc.toml function --corner tt
	tclsh scripts/transfer.tcl build/signoff/vfc.sim.function/spec/function/tt 1.8

# the project's own tests
check: setup patches
	tclsh tests/run.tcl

# the planted faults still apply to the design they damage
patches:
	@for patch in tests/faults/*.patch; do \
		patch -p1 --dry-run --force --quiet < $$patch > /dev/null || { echo "$$patch no longer applies"; exit 1; }; \
	done

# the swing and switching delay of the multivibrator, a design bench with no row
swing: setup
	signoff sim signoff/vfc.toml swing --corner tt,ss_cold,ff_hot

# design benches of the shifter and pair and of the output stage, at every corner
blocks: setup
	signoff sim signoff/vfc.toml bias output --corner tt,ss_cold,ss_hot,ff_cold

# the block benches at the crossings of the specification's ranges, outside CI;
# the table is written even when a run fails, and any miss fails the target
crossings: setup
	status=0; \
	signoff sim crossings/crossings.toml bias swing output -j $(JOBS) --out build/crossings || status=1; \
	tclsh scripts/crossings.tcl crossings/crossings.toml build/crossings/spec doc/crossings_table.rst || status=1; \
	exit $$status

# the counter through the stock flow and its corner timing, as the flow bench runs it
flow: setup
	tclsh flow/run.tcl build/flow

test: rtl layout check swing
	status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	echo "pending rows (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# datasheet curves from the last whole signoff run
plots:
	bash scripts/setup.sh plots
	tclsh scripts/plots.tcl build/signoff/vfc/spec build/signoff/behaviour/spec doc

clean:
	rm -rf build
