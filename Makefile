# BETSI channel

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := ctia_core cds colbuf cal_isrc comparator lvlup bias
CONFIG   := signoff/betsi.toml
CF_SKEW  ?= 0

NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists rtl test-rtl typical cal test clean

all: netlists rtl

# netlist each leaf cell
netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch | build/cells
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/cells -N $*.spice $<
	@test -s $@

build/cells:
	mkdir -p $@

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

clean:
	rm -rf build spec
