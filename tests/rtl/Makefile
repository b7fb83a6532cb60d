# Logic testbenches in Icarus, each built with the whole rtl/

ROOT := ../..
BUILD := $(ROOT)/build/rtl-tests
RTL := $(wildcard $(ROOT)/rtl/*.sv)
SUPPORT := bench.svh ctrl_harness.svh xwatch.sv
BENCHES := $(basename $(wildcard tb_*.sv))

IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: all clean

all: $(addprefix $(BUILD)/,$(addsuffix .vvp,$(BENCHES)))
	@failed=""; \
	for bench in $(BENCHES); do \
	  $(VVP) -n $(BUILD)/$$bench.vvp > $(BUILD)/$$bench.log 2>&1; status=$$?; \
	  if [ $$status -ne 0 ] || grep -q 'FAIL' $(BUILD)/$$bench.log \
	     || ! grep -q "^PASS $$bench:" $(BUILD)/$$bench.log; then \
	    grep -E '^FAIL|ERROR|[Ee]rror:' $(BUILD)/$$bench.log | head -20; \
	    echo "FAIL $$bench (log in build/rtl-tests/$$bench.log)"; failed="$$failed $$bench"; \
	  else \
	    grep "^PASS $$bench:" $(BUILD)/$$bench.log; \
	  fi; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi; \
	echo "all $(words $(BENCHES)) logic testbenches passed"

$(BUILD)/%.vvp: %.sv $(SUPPORT) $(RTL)
	@mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -I . -o $@ -s $* $< xwatch.sv $(RTL)

clean:
	rm -rf $(BUILD)
