# Netlists from the xschem schematics, the unit tests and the sign-off.

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(notdir $(wildcard cells/*))
NETLISTS := $(foreach cell,$(CELLS),build/netlist/$(cell).spice)
PYTHON   ?= python3

.PHONY: all netlists test unit signoff crossings clean

all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%/%.sch
	mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(dir $@)) -N $(notdir $@) $<
	test -s $@

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/assurebor.toml

test: unit signoff

clean:
	rm -rf build
