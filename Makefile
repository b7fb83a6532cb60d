# lyse-tick build and test entry points

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlist rtl lock test unit rtl-test signoff crossings clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem needs ~/.xschem, and parallel runs need the memory undo buffer
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $(abspath $<) > $@.log 2>&1
	@grep -q '^\*\*\.subckt $*' $@ || { cat $@.log; echo "no netlist for $*"; rm -f $@; exit 1; }

rtl: build/rtl/pll_cosim.vvp

build/rtl/pll_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s pll_cosim $(RTL)

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

rtl-test: rtl
	$(MAKE) -C tests/rtl

# typical transistor lock run
lock: netlist rtl
	signoff sim signoff/pll.toml loop --corner tt

# every configuration in signoff/, the locked limits files aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlist rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: netlist rtl unit rtl-test signoff
	@echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^$$/d'

# block benches at the corner crossings, outside CI (doc/crossings.md)
crossings: netlist
	sh benches/crossings.sh

clean:
	rm -rf build
