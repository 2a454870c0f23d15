# ------------------------------------------------------------------------------
# Makefile: netlists, the main wake run and the tests
# ------------------------------------------------------------------------------
CELLS     := enbuf core amp_pair amp bias startup ota vi rstring trim
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
SIGNOFF   := signoff
CONFIG    := signoff/hurvane.toml
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS   := $(basename $(notdir $(wildcard layout/*.tcl)))

.PHONY: all netlists layout schematics wake test unit signoff clean

all: wake

# Schematics and netlists
schematics: $(CELLS:%=cells/%.sch)

cells/%.sch: cells/%.cell scripts/mkcell.tcl
	tclsh scripts/mkcell.tcl $<

netlists: $(NETLISTS) benches/nodeset.inc

benches/nodeset.inc: cells/core.cell scripts/mknodeset.tcl
	tclsh scripts/mknodeset.tcl cells/core.cell $@

# xschem exits 1 with no netlist where HOME has no .xschem folder, so it
# runs with a home of its own inside build/
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/home/.xschem
	cd cells && HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o ../build/netlist $*.sch > ../build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is missing or cut off"; exit 1; }

# Layouts: each Magic script writes NAME.gds in its working folder
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< \
	    < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "layout of $* was not written (build/layout/$*.log)"; exit 1; }

# Main job: the whole circuit woken at the typical corner
wake: netlists layout
	$(SIGNOFF) sim $(CONFIG) wake --corner tt

# Tests
unit:
	tclsh tests/run_unit.tcl

signoff: netlists layout
	$(SIGNOFF) run $(CONFIG)

test: netlists layout unit signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
