# Netlists from the xschem schematics, layouts, the unit tests and the sign-off.

export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(notdir $(wildcard cells/*))
NETLISTS := $(foreach cell,$(CELLS),build/netlist/$(cell).spice)
PYTHON   ?= python3

.PHONY: all netlists layout test unit model-test signoff crossings trimmed-mc curves datasheet clean
.SECONDEXPANSION:

all: netlists

netlists: $(NETLISTS) build/netlist/bor_bias_bare.spice

# xschem exits without a netlist when HOME has no .xschem
define xschem_netlist
	mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(dir $@)) -N $(notdir $@) $<
	test -s $@
endef

build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	$(xschem_netlist)

# R8: the triode multiplier (bor_bias) against the rejected rppd candidate (bor_bias_rppd)
build/netlist/bor_bias_rppd.spice: cells/bor_bias/bor_bias_rppd.sch cells/bor_bias/bor_bias_rppd.sym
	$(xschem_netlist)

# bor_bias without the injector stack's top device and the enable clamps, for offleak
build/netlist/bor_bias_bare.spice: build/netlist/bor_bias.spice
	sed -e 's/^\.subckt bor_bias /.subckt bor_bias_bare /' -e '/^XMS3 /d' -e '/^XMC[1-5] /d' $< > $@
	grep -q '^\.subckt bor_bias_bare ' $@

# LAYOUT
# One Magic Tcl script a drawn cell, layout/CELL.tcl; add a cell to LAYOUTS.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS  := bor_comparator bor_reference bor_bias

layout: $(foreach cell,$(LAYOUTS),build/gds/$(cell).gds)

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 </dev/null
	test -s $@
	$(PYTHON) scripts/gds_extblock.py $@

crossings: netlists build/netlist/bor_bias_rppd.spice
	$(PYTHON) benches/crossings/crossings.py build/netlist bor_bias bor_bias_rppd

unit: model-test
	$(PYTHON) -m pytest -q tests

# MODEL
# Self-checking testbench of the real-number model in Icarus; a missing iverilog fails.
model-test:
	@command -v iverilog >/dev/null && command -v vvp >/dev/null || \
	    { echo "model-test needs Icarus Verilog (iverilog, vvp)"; exit 1; }
	mkdir -p build/model
	iverilog -g2012 -Wall -o build/model/tb_assurebor model/assurebor.sv tests/model/tb_assurebor.sv
	vvp -n build/model/tb_assurebor

# every configuration in signoff/, each with its CPU time (user and sys include ngspice and Magic)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    /usr/bin/time -f "== $$config: %U s user, %S s sys, %e s wall" signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff

# TRIMMED MONTE CARLO
# Outside CI for its CPU time; its row and bench are in benches/trimmed_mc/trimmed_mc.toml.
trimmed-mc: netlists layout
	signoff run benches/trimmed_mc/trimmed_mc.toml --only spec

# DATASHEET
# From a finished sign-off run (RUN) whose name the datasheet prints (RUN_NAME, required);
# curves simulates its PNGs on that run's netlists, datasheet writes doc/datasheet.rst.
RUN ?= build/signoff/assurebor

curves:
	$(PYTHON) scripts/curves.py $(RUN) doc/curves

datasheet:
	test -n "$(RUN_NAME)" || { echo "make datasheet RUN_NAME='...' names the sign-off run"; exit 1; }
	$(MAKE) curves
	$(PYTHON) scripts/datasheet.py $(RUN) "$(RUN_NAME)" doc/datasheet.rst

clean:
	rm -rf build
