# KHOR build, tests, sign-off and demo

CELLS := khor_core khor_band khor_inbuf khor_bias
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout layout-picture demo check test signoff pending clean
all: netlists rtl layout

netlists: $(NETLISTS)

# xschem wants a settings folder, and its own undo store when several run at once
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $<
	@test -s $@

include benches/rtl.mk

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the script draws in its own folder, so every subcell lands beside khor_core.mag
layout: build/layout/khor_core.gds

build/layout/khor_core.gds: layout/khor_core.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/khor_core.tcl </dev/null >magic.log 2>&1
	@test -s $@ && test -s build/layout/khor_core.mag

# Magic writes no PNG, so KLayout draws the picture
layout-picture: build/layout/khor_core.gds
	$(PYTHON_EXE) layout/plot.py $< doc/khor_core_layout.png

test:
	tclsh tests/all.tcl

# every configuration, whole; SIGNOFF OPEN (exit 0) leaves the misses on signoff/pending
signoff: all
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test signoff pending

demo: all
	tclsh benches/demo.tcl

clean:
	rm -rf build
