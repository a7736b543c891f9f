# BETSI channel

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := ctia_core cds colbuf cal_isrc comparator lvlup bias
CONFIG   := signoff/betsi.toml
CF_SKEW  ?= 0
PYTHON_EXE ?= python3

NETLISTS := $(CELLS:%=build/cells/%.spice)
DRAWN    := ctia_core cal_isrc cds colbuf bias comparator lvlup
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)
MERGED   := $(DRAWN:%=build/merged/%.spice)

.PHONY: all netlists rtl layout picture test-rtl test-meas model-typical logic flow typical cal \
        model frame plots crossed test clean check-cal check-corner vref-window

all: netlists rtl $(MERGED)

# netlist each leaf cell
netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch | build/cells
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/cells -N $*.spice $<
	@test -s $@

build/cells:
	mkdir -p $@

# drawn cells: Magic Tcl, then DRC, LVS and extraction through each cell's configuration
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# each cell's own configuration; the core's is signoff/core.toml
cell_config = $(if $(filter ctia_core,$(1)),signoff/core.toml,signoff/$(1).toml)

layout: $(LAYOUTS) $(DRAWN:%=build/cells/%.spice)
	@set -e; $(foreach cell,$(DRAWN),\
	    signoff run $(call cell_config,$(cell)) --only drc,lvs,pex; \
	    signoff extract $(call cell_config,$(cell)) $(cell);)

# Magic exits 0 when its script fails, so the old GDS goes first and an empty one stops make
build/layout/%.gds: layout/%.tcl layout/kit_steps.tcl layout/rhigh_marks.py
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $<
	@test -s $@ || { echo "$<: no GDS written"; exit 1; }
	$(PYTHON_EXE) layout/rhigh_marks.py $@

# extracted netlist of each drawn cell with its parallel devices merged, which the channel's
# benches simulate
build/merged/%.spice: build/layout/%.gds build/cells/%.spice layout/merge_parallel.py
	@mkdir -p build/merged
	signoff extract $(call cell_config,$*) $*
	$(PYTHON_EXE) layout/merge_parallel.py build/extracted/$*.spice $@

# picture of each drawn cell for the documents
picture: $(LAYOUTS)
	@for cell in $(DRAWN); do \
	    $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/$${cell}_layout.png \
	        $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp || exit 1; \
	done

# control logic, built for ngspice d_cosim
rtl: build/ctrl/betsi_ctrl.vvp

build/ctrl/betsi_ctrl.vvp: rtl/betsi_ctrl.sv rtl/betsi_ctrl_cosim.sv | build/ctrl
	iverilog -g2012 -o $@ -s betsi_ctrl_cosim rtl/betsi_ctrl.sv rtl/betsi_ctrl_cosim.sv

# self-checking testbench of the control logic
test-rtl: build/ctrl/betsi_ctrl_tb.vvp
	vvp -n $<

build/ctrl/betsi_ctrl_tb.vvp: tests/logic/betsi_ctrl_tb.sv rtl/betsi_ctrl.sv | build/ctrl
	iverilog -g2012 -o $@ -s betsi_ctrl_tb $^

build/ctrl:
	mkdir -p $@

# real-number model at typical: calibration, then the signal and dark integrations
model-typical:
	tclsh model/run_model.tcl tests/cases/model_tt.params --out build/model-typical

# search bench around the model and the reset test, as the logic bench runs them
logic:
	@mkdir -p build/logic
	SIGNOFF_DIR=build/logic tclsh benches/logic.tcl > build/logic/figures.txt
	@cat build/logic/figures.txt
	@grep -qx 'failures = 0' build/logic/figures.txt
	@grep -qx 'unknown_outputs = 0' build/logic/figures.txt

# measurement scripts and model drivers against known inputs
test-meas:
	tclsh tests/run_tests.tcl

# control logic through the kit's OpenROAD flow into build/flow/, then OpenSTA at slow and fast
flow:
	tclsh flow/run.tcl

# Each run below gets a folder of its own under build/, named by the time it started, so
# no run overwrites another. The make variables are checked before anything runs.
STAMP    := $(shell date +%Y%m%d-%H%M%S)
PROGRESS := tclsh benches/progress.tcl
CHECK    := tclsh benches/check_args.tcl
LIGHT    ?= 0
CORNER   ?= tt

# whole channel at typical: calibration, then the signal and dark integrations
typical: netlists rtl $(MERGED)
	$(PROGRESS) build/typical/$(STAMP) signoff sim $(CONFIG) channel --corner tt --at cf_skew=0 \
	    --samples 0 --out build/typical/$(STAMP)

# calibration with the fixed feedback capacitor off by CF_SKEW percent, and LIGHT amperes of
# light during calibration (the dark by default)
cal: check-cal netlists rtl $(MERGED)
	$(PROGRESS) build/cal/skew$(CF_SKEW)-$(STAMP) signoff sim $(CONFIG) channel --corner $(CORNER) \
	    --at cf_skew=$(CF_SKEW) --at cal_light=$(LIGHT) --samples 0 --out build/cal/skew$(CF_SKEW)-$(STAMP)

check-cal:
	@$(CHECK) skew '$(CF_SKEW)' light '$(LIGHT)' corner '$(CORNER)'

# model fitted to the block runs at CORNER, against the whole channel on transistors
model: check-corner netlists rtl $(MERGED)
	$(PROGRESS) build/model/$(CORNER)-$(STAMP) signoff sim $(CONFIG) model --corner $(CORNER) \
	    --samples 0 --out build/model/$(CORNER)-$(STAMP)

# 36 x 80 channels on the model, with the mismatch that block runs at CORNER measure
frame: check-corner netlists $(MERGED)
	$(PROGRESS) build/frame/$(CORNER)-$(STAMP) signoff sim $(CONFIG) frame --corner $(CORNER) \
	    --samples 0 --out build/frame/$(CORNER)-$(STAMP)

check-corner:
	@$(CHECK) corner '$(CORNER)'

# VREF window of the search on the model, fed with each corner's parameters from the last
# whole sign-off run
vref-window:
	tclsh model/vref_window.tcl $(wildcard build/signoff/betsi/spec/model/*/model.params) \
	    --out build/vref-window/$(STAMP)

# datasheet plots from the last whole sign-off run (doc/*.png)
plots:
	tclsh doc/plots.tcl

# each leaf cell's block bench at the crossed corners, three runs at a time, outside CI
CROSSED         := signoff/crossed/betsi_crossed.toml
CROSSED_BENCHES := ctia_core_block cds_block colbuf_block cal_isrc_block bias_block lvlup_block comparator_block
CROSSED_CORNERS := ss_cold_fastrc ff_hot_lowv ff_cold_slowrc ss_hot_highv fs sf

crossed: netlists
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	    echo "$$bench $$corner"; done; done | \
	    xargs -P 3 -n 2 sh -c 'signoff sim $(CROSSED) $$0 --corner $$1 --samples 0 --out build/crossed/$$0-$$1 \
	        > build/crossed-$$0-$$1.log 2>&1; grep -a "^$$0 $$1" build/crossed-$$0-$$1.log || echo "$$0 $$1: no figures, see build/crossed-$$0-$$1.log"'

# everything from source, the own tests, then sign-off on every configuration
test: netlists rtl $(MERGED)
	tclsh tests/run_tests.tcl
	$(MAKE) --no-print-directory test-rtl
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build spec
