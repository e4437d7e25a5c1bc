# KHOR build, tests, sign-off and demo

CELLS := khor_core khor_band khor_inbuf khor_bias
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps netlists model layout layout-picture demo wakeup-picture datasheet check test signoff pending logic flow edges crossings mismatch sensitivity lockrange clean
all: netlists rtl layout model

# Debian packages that the tests, the benches, the demo's plot and CI need
PACKAGES := tcl tcllib make rsync gnuplot-nox patch

# installs only what is missing, so it needs root only on a machine that lacks something
deps:
	@missing=$$(for package in $(PACKAGES); do \
	    dpkg-query -W -f '$${Status}\n' $$package 2>/dev/null | grep -q '^install ok installed$$' || echo $$package; \
	done); \
	if [ -z "$$missing" ]; then echo "deps: $(PACKAGES) installed"; exit 0; fi; \
	if [ "$$(id -u)" != 0 ]; then echo "deps: missing" $$missing "(run make deps as root)"; exit 1; fi; \
	echo "deps: installing" $$missing; \
	export DEBIAN_FRONTEND=noninteractive; \
	apt-get update -qq && apt-get install -y -qq --no-install-recommends $$missing >/dev/null

netlists: $(NETLISTS)

# xschem wants a settings folder, and its own undo store when several run at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $<
	@test -s $@

include benches/rtl.mk

# Verilog-A model of the core, compiled by OpenVAF for ngspice's pre_osdi
model: build/model/khor_ilfd.osdi

build/model/khor_ilfd.osdi: model/khor_ilfd.va
	@mkdir -p $(@D)
	openvaf $< -o $@

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the script draws in its own folder, so every subcell lands beside khor_core.mag
layout: build/layout/khor_core.gds build/pex/khor_core.spice

build/layout/khor_core.gds: layout/khor_core.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/khor_core.tcl </dev/null >magic.log 2>&1
	@test -s $@ && test -s build/layout/khor_core.mag && test -s build/layout/khor_core.paths

# the netlist that the benches simulate, parallel fingers merged
build/pex/khor_core.spice: build/layout/khor_core.gds layout/extract.tcl
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl </dev/null >extract.log 2>&1
	@grep -q '^.subckt khor_core ' $@ || { echo "extract: no netlist, see build/layout/extract.log"; exit 1; }

# Magic writes no PNG, so KLayout draws the picture
layout-picture: build/layout/khor_core.gds
	$(PYTHON_EXE) layout/plot.py $< doc/khor_core_layout.png

test: deps
	tclsh tests/all.tcl

# every configuration, whole; SIGNOFF OPEN (exit 0) leaves the misses on signoff/pending
signoff: deps all
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test signoff pending

demo: deps all
	tclsh benches/demo.tcl

# the committed wake-up plot, from the run that make demo left
wakeup-picture: deps
	tclsh benches/demo.tcl --plot-only --picture doc/wakeup.png

# The datasheet's table from a sign-off run. VALUES is its spec/values.csv (several files are
# read as one) and RUN the command and commit that made it. BENCHES narrows the table to the
# rows of some benches, for a run that holds only those.
VALUES ?= build/signoff/khor/spec/values.csv
datasheet:
	tclsh runs/datasheet.tcl --values "$(VALUES)" --run "$(RUN)"$(if $(BENCHES), --benches $(BENCHES))

# the sequencer's Icarus benches and its OpenROAD flow, each alone, writing to build/logic and build/flow
logic: deps
	tclsh benches/logic.tcl

flow: deps
	tclsh benches/flow.tcl

# Runs outside CI, each recorded in doc/runs. JOBS sets the cores; CORNERS, BENCHES, SAMPLES, LO and
# ATTEMPTS narrow a run while trying it out, and the results file then shows the narrower command.
JOBS ?= 4
NARROW = $(if $(CORNERS), --corners $(CORNERS))$(if $(BENCHES), --benches $(BENCHES))$(if $(SAMPLES), --samples $(SAMPLES))$(if $(ATTEMPTS), --attempts $(ATTEMPTS))$(if $(LO), --lo $(LO))
edges crossings mismatch sensitivity: deps all
	tclsh runs/$@.tcl -j $(JOBS)$(NARROW)

# each entry is built in its own copy under build/lockrange, so the tree's own build is not used
lockrange: deps
	tclsh runs/lockrange.tcl -j $(JOBS)$(NARROW)

clean:
	rm -rf build
