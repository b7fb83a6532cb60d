# Logic testbenches in Icarus, each built with the whole rtl/, and the check
# that rtl/ reads through both of Yosys's front ends. The benches are
# independent targets, so make -j runs them side by side.

ROOT := ../..
BUILD := $(ROOT)/build/rtl-tests
RTL := $(wildcard $(ROOT)/rtl/*.sv)
SUPPORT := bench.svh ctrl_harness.svh plant_harness.svh xwatch.sv plant.sv
BENCHES := $(basename $(wildcard tb_*.sv))

IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

.PHONY: all read clean
.PRECIOUS: $(BUILD)/%.vvp

all: read $(addprefix $(BUILD)/,$(addsuffix .log,$(BENCHES)))
	@failed=""; \
	for bench in $(BENCHES); do \
	  if grep -q 'FAIL' $(BUILD)/$$bench.log || ! grep -q "^PASS $$bench:" $(BUILD)/$$bench.log \
	     || ! grep -q "^exit 0$$" $(BUILD)/$$bench.log; then \
	    grep -E '^FAIL|ERROR|[Ee]rror:' $(BUILD)/$$bench.log | head -20; \
	    echo "FAIL $$bench (log in build/rtl-tests/$$bench.log)"; failed="$$failed $$bench"; \
	  else \
	    grep "^PASS $$bench:" $(BUILD)/$$bench.log; \
	  fi; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi; \
	echo "all $(words $(BENCHES)) logic testbenches passed"

# A bench's log always ends with its simulator's exit status; a failed bench
# is reported above, after every bench has run
$(BUILD)/%.log: $(BUILD)/%.vvp
	@$(VVP) -n $< > $@.part 2>&1; echo "exit $$?" >> $@.part; mv $@.part $@

$(BUILD)/%.vvp: %.sv $(SUPPORT) $(RTL)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -I . -o $@ -s $* $< xwatch.sv plant.sv $(RTL)

# Yosys's own reader is the stock flow's default front end
read: $(BUILD)/read_verilog.log $(BUILD)/read_slang.log

$(BUILD)/read_verilog.log: $(RTL)
	@mkdir -p $(BUILD)
	@$(YOSYS) -q -l $@.part -p "read_verilog -sv $(RTL); hierarchy -check -top pll_ctrl; proc" > /dev/null 2>&1 \
	  || { tail -20 $@.part; echo "FAIL read_verilog: rtl/ does not read through Yosys's own reader"; exit 1; }
	@mv $@.part $@
	@echo "PASS read_verilog: pll_ctrl reads and elaborates"

$(BUILD)/read_slang.log: $(RTL)
	@mkdir -p $(BUILD)
	@$(YOSYS) -q -l $@.part -p "read_slang $(RTL) --top pll_ctrl; hierarchy -check -top pll_ctrl; proc" > /dev/null 2>&1 \
	  || { tail -20 $@.part; echo "FAIL read_slang: rtl/ does not read through read_slang"; exit 1; }
	@mv $@.part $@
	@echo "PASS read_slang: pll_ctrl reads and elaborates"

clean:
	rm -rf $(BUILD)
