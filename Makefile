# Builds the leaf netlists from the xschem sources and runs the benches through signoff.

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CONFIG := signoff/strobe_ref.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

LAYOUT := build/layout/bandgap.gds

.PHONY: all wake netlists layout plots test unit signoff pending clean

all: layout wake

# MAIN JOB
wake: netlists
	signoff sim $(CONFIG) wake --corner typical

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --rcfile $(XSCHEMRC) -o $(CURDIR)/build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# LAYOUT
# Magic reads the script from the build folder, where it also leaves the generated cells.
layout: $(LAYOUT)

$(LAYOUT): layout/bandgap.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/bandgap.tcl \
	    < /dev/null > magic.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS, see $(@D)/magic.log"; tail -20 $(@D)/magic.log; exit 1; }

# PLOTS
plots: doc/plots/bandgap_layout.png

doc/plots/bandgap_layout.png: $(LAYOUT) scripts/layout_png.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT) $@

# TESTS
test: unit signoff

unit:
	tclsh tests/all.tcl

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
