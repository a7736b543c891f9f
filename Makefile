# BETSI channel

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := ctia_core cds colbuf cal_isrc comparator lvlup bias
CONFIG   := signoff/betsi.toml
CF_SKEW  ?= 0

NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists rtl typical cal test clean

all: netlists rtl

# netlist each leaf cell
netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch | build/cells
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/cells -N $*.spice $<
	@test -s $@

build/cells:
	mkdir -p $@

clean:
	rm -rf build spec
