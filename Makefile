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
REFBUF_LAYOUT := build/layout/refbuf.gds

SEQUENCER := build/duty/duty_seq.vvp

comma := ,
space := $(empty) $(empty)

CROSSINGS := sf_cold,fs_cold,sf_hot,fs_hot,ff_low,ss_high,ss_bcs,ff_wcs,sf_mix,fs_mix
MIXED := sf_mix,fs_mix

.PHONY: all wake seq flow netlists layout sequencer plots pre_sweep crossed test unit signoff pending \
	clean mismatch model_params model_params_files model_check linearity wake_overlay

all: layout wake

# MAIN JOB
wake: netlists
	signoff sim $(CONFIG) wake --corner typical

# SEQUENCER BENCHES
# Icarus benches around the real-number model, and the stock OpenROAD flow under build/flow.
seq:
	signoff sim $(CONFIG) seq --corner typical

flow:
	signoff sim $(CONFIG) flow --corner typical

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	    --rcfile $(XSCHEMRC) -o $(CURDIR)/build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# LAYOUT
# Magic reads the script from the build folder, where it also leaves the generated cells.
layout: $(LAYOUT) $(REFBUF_LAYOUT)

$(LAYOUT): layout/bandgap.tcl layout/common.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/bandgap.tcl \
	    < /dev/null > magic.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS, see $(@D)/magic.log"; tail -20 $(@D)/magic.log; exit 1; }

# refbuf runs in an empty folder of its own. Magic read generated cells that an earlier run had left
# in its folder and failed to place them, and both scripts write extblock.gds.
$(REFBUF_LAYOUT): layout/refbuf.tcl layout/common.tcl
	@mkdir -p $(@D)
	rm -rf $(@D)/refbuf_work $@
	mkdir -p $(@D)/refbuf_work
	cd $(@D)/refbuf_work && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/refbuf.tcl \
	    < /dev/null > magic.log 2>&1
	@test -s $(@D)/refbuf_work/refbuf.gds || { echo "magic wrote no GDS, see $(@D)/refbuf_work/magic.log"; \
	    tail -20 $(@D)/refbuf_work/magic.log; exit 1; }
	mv $(@D)/refbuf_work/refbuf.gds $@
	@grep "^wire \|^refbuf area" $(@D)/refbuf_work/magic.log

# SEQUENCER FOR THE DUTY BENCH
# d_cosim loads the compiled wrapper at run time, through $ROOT in the deck.
sequencer: $(SEQUENCER)

$(SEQUENCER): benches/duty_seq.sv rtl/wake_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s duty_seq $^

# RECORDED SWEEPS
# Longer than CI allows. Each writes its figures, with the date and commit, under build/records.
RECORD_JOBS ?= 6

pre_sweep: netlists layout
	@mkdir -p build/records
	{ date -u; git rev-parse --short HEAD; \
	  signoff sim $(CONFIG) wake --corner typical,slow,fast --at gain=1,2 --at tpre=300n,500n,1u \
	    -j $(RECORD_JOBS) --out build/pre_sweep; } 2>&1 | tee build/records/pre_sweep.txt

# crossed also wakes the bandgap at the mixed corners on its schematic, where a start-up that
# re-arms on its own ringing showed first.
crossed: netlists layout
	@mkdir -p build/records
	{ date -u; git rev-parse --short HEAD; \
	  signoff sim signoff/crossed.toml startup_step loop_core psrr tc --corner $(CROSSINGS) \
	    -j $(RECORD_JOBS) --out build/crossed/bandgap; \
	  signoff sim signoff/crossed.toml wake loop_buf carry --corner $(CROSSINGS) --at gain=1,2 \
	    -j $(RECORD_JOBS) --out build/crossed/channel; \
	  signoff sim signoff/crossed.toml toggle --corner $(MIXED) -j $(RECORD_JOBS) --out build/crossed/toggle; \
	  signoff sim signoff/crossed.toml toggle --corner $(MIXED) --schematic -j $(RECORD_JOBS) \
	    --out build/crossed/toggle_schematic; } 2>&1 | tee build/records/crossed.txt

# mismatch runs the tc bench at typical over 100 mismatch samples and writes doc/mismatch.md.
mismatch: netlists layout
	commit=$$(git rev-parse --short HEAD); \
	signoff sim $(CONFIG) tc --corner typical --samples 100 -j $(RECORD_JOBS) --out build/mismatch && \
	tclsh scripts/mismatch_record.tcl build/mismatch/spec/tc doc/mismatch.md "make mismatch" $$commit

# MODEL
# model_params remakes the model's parameter file at each corner from the model bench's block runs
# there. The model reads one file, typical unless a testbench names another.
MODEL_CORNERS := typical slow fast
MODEL_JOBS ?= 3
MODEL_FLAGS ?=

model_params: netlists layout
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) -j $(MODEL_JOBS) \
	    $(MODEL_FLAGS) --out build/model_params
	$(MAKE) model_params_files

# model_params_files copies the files from the run folder of model_params, which it does not run.
model_params_files:
	for corner in $(MODEL_CORNERS); do \
	    file=build/model_params/spec/model/$$corner/model.params; \
	    test -s $$file || { echo "model bench wrote no parameter file at $$corner"; exit 1; }; \
	    { echo "# Generated by make model_params from the model bench's block runs at the $$corner corner$(if $(MODEL_FLAGS), ($(MODEL_FLAGS))). Do not edit."; \
	      tail -n +2 $$file; } > model/$$corner.params || exit 1; \
	done

# model_check runs the model's own testbench of unknown and out-of-range inputs.
MODEL_CHECK := build/model_check

model_check:
	@for tool in iverilog vvp; do \
	    command -v $$tool > /dev/null || { echo "model_check: $$tool not found"; exit 1; }; \
	done
	@mkdir -p $(MODEL_CHECK)
	iverilog -g2012 -Wall -Wno-timescale -o $(MODEL_CHECK)/model_check.vvp -s model_check \
	    benches/model_check.sv model/strobe_ref.sv
	vvp -n $(MODEL_CHECK)/model_check.vvp > $(MODEL_CHECK)/model_check.log 2>&1; status=$$?; \
	    grep -i "fail\|fatal\|model_check" $(MODEL_CHECK)/model_check.log; \
	    grep -q "^model_check passed" $(MODEL_CHECK)/model_check.log && test $$status -eq 0

# linearity runs model_dac at the three corners and writes the record and the plot's columns.
linearity: netlists
	signoff sim $(CONFIG) model_dac --corner typical,slow,fast -j 2 --out build/linearity
	tclsh scripts/linearity_record.tcl build/linearity/spec/model_dac doc/linearity.md \
	    build/linearity/inl_dnl.dat "make linearity"
	gnuplot -e "data='build/linearity/inl_dnl.dat'; out='doc/plots/inl_dnl.png'" scripts/plots/inl_dnl.gp

# wake_overlay draws the model's and the transistors' VTH from a model bench run at one corner,
# for example make wake_overlay RUN=build/sim_model/spec/model/slow.
RUN ?= build/sim_model/spec/model/typical
wake_overlay:
	tclsh scripts/wake_columns.tcl $(RUN)
	gnuplot -e "folder='$(RUN)'" scripts/plots/wake_overlay.gp

# PLOTS
# The datasheet's curves, each from its own bench at the three corners. Data goes to build/plots.
PLOT_DATA := build/plots
PLOT_CORNERS := typical slow fast

plots: doc/plots/bandgap_layout.png doc/plots/refbuf_layout.png doc/plots/wake.png doc/plots/tc.png doc/plots/psrr.png linearity

doc/plots/bandgap_layout.png: $(LAYOUT) scripts/layout_png.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT) $@

doc/plots/refbuf_layout.png: $(REFBUF_LAYOUT) scripts/layout_png.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) scripts/layout_png.py $(REFBUF_LAYOUT) $@

doc/plots/wake.png: scripts/plots/wake.gp netlists layout
	signoff sim $(CONFIG) wake --corner typical,slow,fast --at gain=2 -j 3 --out $(PLOT_DATA)/wake
	for corner in $(PLOT_CORNERS); do \
	    tclsh scripts/raw_columns.tcl $(PLOT_DATA)/wake/spec/wake/$${corner}_gain_2*/wake.raw \
	        $(PLOT_DATA)/wake_$$corner.dat time 'v(en1)' 'v(vth1)' 'v(vbg1)' 'v(vref1)' || exit 1; \
	done
	gnuplot -e "folder='$(PLOT_DATA)'; output='$@'" $<

doc/plots/tc.png: scripts/plots/tc.gp netlists layout
	signoff sim $(CONFIG) tc --corner typical,slow,fast --samples 0 -j 3 --out $(PLOT_DATA)/tc
	for corner in $(PLOT_CORNERS); do \
	    tclsh scripts/raw_columns.tcl $(PLOT_DATA)/tc/spec/tc/$${corner}_vdd_1.2/tc.raw \
	        $(PLOT_DATA)/tc_$$corner.dat temp 'v(vref)' 'v(vbg)' || exit 1; \
	done
	gnuplot -e "folder='$(PLOT_DATA)'; output='$@'" $<

doc/plots/psrr.png: scripts/plots/psrr.gp netlists layout
	signoff sim $(CONFIG) psrr --corner typical,slow,fast -j 3 --out $(PLOT_DATA)/psrr
	for corner in $(PLOT_CORNERS); do \
	    tclsh scripts/raw_columns.tcl $(PLOT_DATA)/psrr/spec/psrr/$$corner/psrr.raw \
	        $(PLOT_DATA)/psrr_$$corner.dat freq psrr_db || exit 1; \
	done
	gnuplot -e "folder='$(PLOT_DATA)'; output='$@'" $<

# TESTS
test: unit model_check signoff

unit:
	tclsh tests/all.tcl

# The configurations run side by side, because each ends on a few long runs that leave most
# cores idle. Each log is printed whole once all have ended.
SIGNOFF_LOGS := build/signoff_logs

signoff: netlists layout $(SEQUENCER)
	@rm -rf $(SIGNOFF_LOGS); mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    { signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; \
	      echo $$? > $(SIGNOFF_LOGS)/$$name.status; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat $(SIGNOFF_LOGS)/$$name.log; \
	    code=$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null); \
	    test "$$code" = 0 || { echo "signoff run $$config ended with status $${code:-unknown}"; status=1; }; \
	done; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
