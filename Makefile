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

SEQUENCER := build/duty/duty_seq.vvp

CROSSINGS := sf_cold,fs_cold,sf_hot,fs_hot,ff_low,ss_high,ss_bcs,ff_wcs

.PHONY: all wake netlists layout sequencer plots pre_sweep crossed test unit signoff pending clean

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

# SEQUENCER FOR THE DUTY BENCH
# d_cosim loads the compiled wrapper at run time, through $ROOT in the deck.
sequencer: $(SEQUENCER)

$(SEQUENCER): benches/duty_seq.sv rtl/wake_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s duty_seq $^

# RECORDED SWEEPS
# Longer than CI allows. Each writes its figures, with the date and commit, under build/records.
pre_sweep: netlists layout
	@mkdir -p build/records
	{ date -u; git rev-parse --short HEAD; \
	  signoff sim $(CONFIG) wake --corner typical,slow,fast --at gain=1,2 --at tpre=300n,500n,1u \
	    -j 6 --out build/pre_sweep; } 2>&1 | tee build/records/pre_sweep.txt

crossed: netlists layout
	@mkdir -p build/records
	{ date -u; git rev-parse --short HEAD; \
	  signoff sim signoff/crossed.toml startup_step loop_core psrr tc --corner $(CROSSINGS) \
	    -j 6 --out build/crossed/bandgap; \
	  signoff sim signoff/crossed.toml wake loop_buf carry --corner $(CROSSINGS) --at gain=1,2 \
	    -j 6 --out build/crossed/channel; } 2>&1 | tee build/records/crossed.txt

# PLOTS
plots: doc/plots/bandgap_layout.png

doc/plots/bandgap_layout.png: $(LAYOUT) scripts/layout_png.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT) $@

# TESTS
test: unit signoff

unit:
	tclsh tests/all.tcl

signoff: netlists layout $(SEQUENCER)
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
