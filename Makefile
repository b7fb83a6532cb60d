# lyse-tick build and test entry points

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
# cells that a bench of signoff/prescaler.toml instantiates beside the prescaler
BENCH_CELLS := tapbuf bias_bm tspc_dff cnt_gate
SUBCKTS := $(addprefix build/netlist/subckt/,$(addsuffix .spice,$(BENCH_CELLS)))
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlist rtl layout layout-plot lock pair test unit rtl-test signoff crossings clean model-build tdc-mismatch \
        divider-sweep divider-halfstep ramp-sweep

all: netlist rtl

netlist: $(NETLISTS) $(SUBCKTS)

# xschem needs ~/.xschem, and parallel runs need the memory undo buffer
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $(abspath $<) > $@.log 2>&1
	@grep -q '^\*\*\.subckt $*' $@ || { cat $@.log; echo "no netlist for $*"; rm -f $@; exit 1; }

# the same netlists as subcircuits, for a deck's .include
build/netlist/subckt/%.spice: build/netlist/%.spice
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $< > $@
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends$$' $@ || { echo "no subcircuit in $<"; rm -f $@; exit 1; }

# the prescaler's cells again, without the wire-load estimates, for LVS
LVS_NETLISTS := $(addprefix build/netlist/lvs/,$(addsuffix .spice,sd_latch oe_latch cml2cmos))

build/netlist/lvs/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_ignore 1' \
	  -o $(abspath $(@D)) -N $(notdir $@) $(abspath $<) > $@.log 2>&1
	@grep -q '^\*\*\.subckt $*' $@ || { cat $@.log; echo "no netlist for $*"; rm -f $@; exit 1; }

layout: build/layout/prescaler.gds $(LVS_NETLISTS)

# the script deletes the old GDS first, and a run that stops early writes none
build/layout/prescaler.gds: $(wildcard layout/*.tcl) $(LVS_NETLISTS)
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/prescaler.tcl > build/layout/prescaler.log 2>&1 || { cat build/layout/prescaler.log; rm -f $@; exit 1; }
	@test -s $@ || { cat build/layout/prescaler.log; echo "no layout written"; exit 1; }
	@grep '^prescaler:' build/layout/prescaler.log

layout-plot: build/layout/prescaler.gds
	$(PYTHON) layout/plot.py $< doc/plots/prescaler_layout.png

rtl: build/rtl/pll_cosim.vvp

build/rtl/pll_cosim.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s pll_cosim $(RTL)

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# The loop model around the logic, in Verilator. The model, logic and loop
# benches call this target (model/run.py), and make test builds it before the
# sign-off, so the corners that start together find it up to date.
MODEL_SV := $(addprefix model/,model_pkg.sv refbuf_model.sv dco_model.sv caldiv_model.sv divider_model.sv \
  tdc_model.sv model_checks.sv pll_model_tb.sv)
MODEL_FLAGS := --binary --timing -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY -CFLAGS -O2 -j 2

model-build: build/model/pll_model

build/model/pll_model: $(MODEL_SV) $(filter-out rtl/pll_cosim.sv,$(RTL))
	@mkdir -p $(@D)
	rm -rf $(@D)/obj_dir $@
	verilator $(MODEL_FLAGS) --top-module pll_model_tb -Mdir $(@D)/obj_dir -o $(abspath $@) $^ \
	  > $(@D)/build.log 2>&1 || { tail -15 $(@D)/build.log; rm -f $@; exit 1; }
	rm -rf $(@D)/obj_dir

rtl-test: rtl
	$(MAKE) -C tests/rtl -j4

# The TDC's thresholds over the ten fixed-seed mismatch samples at tt and the
# model's jitter on each, outside CI. The sample worst for the jitter is recorded
# in benches/tdc_mismatch.json with the commit, and the model bench runs it at
# tt. It takes the header and cells of a model bench run at tt, which every run
# leaves in its folder, passed or not.
MODEL_TT := build/signoff/pll.sim.model/spec/model/tt
tdc-mismatch: netlist rtl layout model-build
	@test -f $(MODEL_TT)/header.spice || { echo "no $(MODEL_TT): run signoff sim signoff/pll.toml model --corner tt"; exit 1; }
	@mkdir -p build/tdc_mismatch
	cp $(MODEL_TT)/header.spice $(MODEL_TT)/cells.spice build/signoff/pll.sim.model/spice/.spiceinit build/tdc_mismatch/
	SIGNOFF_HEADER=$(CURDIR)/build/tdc_mismatch/header.spice SIGNOFF_NETLIST=$(CURDIR)/build/tdc_mismatch/cells.spice \
	  SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt SIGNOFF_TEMP=27 SIGNOFF_DIR=$(CURDIR)/build/tdc_mismatch \
	  SPICE_USERINIT_DIR=$(CURDIR)/build/tdc_mismatch $(PYTHON) benches/tdc_mismatch.py

# typical transistor lock run
lock: netlist rtl layout
	signoff sim signoff/pll.toml loop --corner tt

# the transistor pair at N = 23 and 16, outside CI, on the tt corner of make lock
LOOP_TT := build/signoff/pll.sim.loop/spec/loop/tt
pair: lock
	@mkdir -p build/pair
	cp $(LOOP_TT)/header.spice $(LOOP_TT)/cells.spice build/signoff/pll.sim.loop/spice/.spiceinit build/pair/
	@status=0; for n in 23 16; do mkdir -p build/pair/n$$n; \
	  SIGNOFF_HEADER=$(CURDIR)/build/pair/header.spice SIGNOFF_NETLIST=$(CURDIR)/build/pair/cells.spice \
	  SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt SIGNOFF_TEMP=27 SIGNOFF_DIR=$(CURDIR)/build/pair/n$$n \
	  SPICE_USERINIT_DIR=$(CURDIR)/build/pair \
	  $(PYTHON) benches/pll_bench.py pair --ndiv $$n > build/pair/n$$n.log 2>&1 || status=1; \
	  grep ' = ' build/pair/n$$n.log; done; exit $$status

# every configuration in signoff/, the locked limits files aside. The prescaler
# goes first: its fault check copies the build, which is small before the loop runs.
CONFIGS := signoff/prescaler.toml $(filter-out signoff/prescaler.toml %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlist rtl layout model-build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the logic's testbenches run beside the sign-off, to keep CI's wall time down
test: netlist rtl unit model-build
	@mkdir -p build; status=0; \
	$(MAKE) rtl-test > build/rtl-test.log 2>&1 & rtl=$$!; \
	$(MAKE) signoff || status=1; \
	wait $$rtl || status=1; \
	cat build/rtl-test.log; \
	echo "open items (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^$$/d'; \
	exit $$status

# block benches at the corner crossings, outside CI (doc/crossings.md)
crossings: netlist
	sh benches/crossings.sh

# the commit a recorded run was made on, marked when the benches or circuits differ from it
RUN_COMMIT = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- benches meas spice cells layout rtl model || echo ', with changes')

# The divider bench's N sweep, outside CI: both loads' band edges (tops up to
# 4 GHz) and counts at every N from 16 to 24, each corner and temperature end
# (doc/divider_sweep.md). It writes the worst N (benches/div_worst_n.sp) that the
# divider and prescaler benches run beside N = 23. About 110 CPU minutes.
SWEEP_JOBS ?= 1
SWEEP_POINTS := tt:-40 tt:125 ss:-40 ss:125 ff:-40 ff:125
divider-sweep: netlist layout
	@mkdir -p build/divider-sweep; status=0; folders=""; commit="$(RUN_COMMIT)"; \
	for point in $(SWEEP_POINTS); do corner=$${point%%:*}; temp=$${point#*:}; \
	  signoff sim benches/divsweep.toml divsweep --corner $$corner --at temp=$$temp --at divmode=1 \
	    --at nsweep=16,17,18,19,20,21,22,23,24 --samples 0 -j $(SWEEP_JOBS) --out build/divider-sweep/$$corner$$temp \
	    > build/divider-sweep/$$corner$$temp.log 2>&1 || status=1; \
	  folders="$$folders $$corner:$$temp:build/divider-sweep/$$corner$$temp/spec/divsweep"; done; \
	$(PYTHON) -m meas.divsweep --commit "$$commit" --out doc/divider_sweep.md --worst benches/div_worst_n.sp $$folders || status=1; \
	exit $$status

# The divider and prescaler benches at one temperature end of each corner, at
# their own time step and with every step halved, outside CI
# (doc/divider_halfstep.md). About 40 CPU minutes.
HALF_POINTS := tt:-40 ss:-40 ff:125
divider-halfstep: netlist layout
	@mkdir -p build/divider-halfstep; status=0; runs=""; commit="$(RUN_COMMIT)"; \
	for point in $(HALF_POINTS); do corner=$${point%%:*}; temp=$${point#*:}; \
	  for bench in div:signoff/pll.toml pre:signoff/prescaler.toml; do name=$${bench%%:*}; config=$${bench#*:}; \
	    for scale in 1 0.5; do out=build/divider-halfstep/$$name-$$corner$$temp-$$scale; \
	      signoff sim $$config $$name --corner $$corner --at temp=$$temp --at stepscale=$$scale --samples 0 -j 1 \
	        --out $$out > $$out.log 2>&1 || status=1; done; \
	    runs="$$runs $$name:$$corner,$$temp:build/divider-halfstep/$$name-$$corner$$temp-1:build/divider-halfstep/$$name-$$corner$$temp-0.5"; \
	  done; done; \
	$(PYTHON) -m meas.halfstep --commit "$$commit" --out doc/divider_halfstep.md $$runs || status=1; \
	exit $$status

clean:
	rm -rf build

# the logic bench's ramps on the tt and ss parameter sets too, outside CI (CI runs ff)
ramp-sweep: model-build
	@mkdir -p build/ramp-sweep; commit="$(RUN_COMMIT)"; \
	SIGNOFF_DIR=$(CURDIR)/build/ramp-sweep $(PYTHON) benches/logic_bench.py --ramps tt,ss,ff > build/ramp-sweep/log.txt 2>&1; \
	status=$$?; { echo "# Ramps on the model's parameter sets"; echo; \
	  echo "Written by make ramp-sweep on commit $$commit (exit status $$status). Each set runs seeds 1 to 10, N = 16 and 24,"; \
	  echo "round trips of two 1 ms legs from each end, in the model around the logic."; echo; \
	  echo '```'; cat build/ramp-sweep/log.txt; echo '```'; } > doc/ramp_sweep.md; cat build/ramp-sweep/log.txt; exit $$status
