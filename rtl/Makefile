# Bacrys control logic: lint, reset test, synthesis check and self-checking testbench

SOURCES := bacrys_pkg.sv bacrys_sync.sv bacrys_reset_sync.sv bacrys_sigma_delta.sv \
           bacrys_ref_domain.sv bacrys_ref_monitor.sv bacrys_search.sv bacrys_track.sv \
           bacrys_seq.sv bacrys_regs.sv bacrys_ctrl.sv
CASES   := ../tests/cases/logic
BUILD   := ../build/work/logic-rtl
LIMIT   := 120
SHELL   := /bin/bash

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys

# Fail on a FAIL line of the testbench that the known-misses file does not list
MISSES := ../tests/logic_check_known_misses.txt
define unlisted
test -f $(MISSES) || { echo "logic: $(MISSES) is missing"; exit 1; }; \
sed -n 's/^  FAIL: \(.*\) (at .*$$/\1/p' $(1) | sort -u > $(1).fails; \
sed -e '/^#/d' -e 's/ *|.*$$//' $(MISSES) | sort -u > $(1).listed; \
comm -23 $(1).fails $(1).listed > $(1).unlisted; \
comm -12 $(1).fails $(1).listed | sed 's/^/logic: listed miss: /'; \
if test -s $(1).unlisted; then sed 's/^/logic: unlisted failure: /' $(1).unlisted; exit 1; fi
endef

.PHONY: all lint reset_unknowns synth check check_verilator clean tools-icarus tools-yosys

all: lint reset_unknowns synth check check_verilator

tools-icarus:
	@command -v $(IVERILOG) >/dev/null && command -v $(VVP) >/dev/null || \
	  { echo "logic: Icarus Verilog (iverilog, vvp) is not installed"; exit 1; }

tools-yosys:
	@command -v $(YOSYS) >/dev/null || { echo "logic: yosys is not installed"; exit 1; }

# Verilator and Icarus must both accept the design without warnings
lint: tools-icarus
	@mkdir -p $(BUILD)
	@echo "logic: lint with Verilator"
	verilator --lint-only -Wall --top-module bacrys_ctrl $(SOURCES)
	@echo "logic: lint with Icarus"
	$(IVERILOG) -g2012 -Wall -o $(BUILD)/lint.vvp $(SOURCES)

# Every output must be 0 or 1 after reset. The figure line and the closing line must both be
# printed, or the run did not finish.
reset_unknowns: tools-icarus
	@mkdir -p $(BUILD)
	@echo "logic: reset test, compiling with Icarus"
	$(IVERILOG) -g2012 -o $(BUILD)/reset_unknowns.vvp $(SOURCES) $(CASES)/reset_unknowns_tb.sv
	@echo "logic: reset test, running"
	@set -o pipefail; timeout $(LIMIT) $(VVP) -n $(BUILD)/reset_unknowns.vvp | tee $(BUILD)/reset_unknowns.log
	@grep -q '^reset test finished$$' $(BUILD)/reset_unknowns.log || \
	  { echo "logic: reset test did not finish"; exit 1; }
	@grep -q '^reset_unknowns = 0$$' $(BUILD)/reset_unknowns.log || \
	  { echo "logic: reset test found unknown outputs"; exit 1; }

# Generic synthesis: no latches and nothing left but gates and flops
synth: tools-yosys
	@mkdir -p $(BUILD)
	@echo "logic: synthesis with yosys"
	$(YOSYS) -q -l $(BUILD)/synth.log -p "read_slang $(SOURCES) --top bacrys_ctrl; \
	  synth -top bacrys_ctrl; check -assert; \
	  select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH* t:\$$_DLATCHSR*; \
	  select -assert-none t:* t:\$$_*_ %d; \
	  tee -q -o $(BUILD)/synth_stat.txt stat"
	@awk '/cells$$/ { print "synth_cells = " $$1; exit }' $(BUILD)/synth_stat.txt

# Sequencer against a behavioural oscillator and PFD
check: tools-icarus
	@mkdir -p $(BUILD)
	@echo "logic: self-checking testbench, compiling with Icarus"
	$(IVERILOG) -g2012 -o $(BUILD)/check.vvp $(SOURCES) $(CASES)/ctrl_check_tb.sv
	@echo "logic: self-checking testbench, running"
	@set -o pipefail; timeout $(LIMIT) $(VVP) -n $(BUILD)/check.vvp | tee $(BUILD)/check.log
	@grep -q '^check finished$$' $(BUILD)/check.log || \
	  { echo "logic: self-checking testbench did not finish"; exit 1; }
	@$(call unlisted,$(BUILD)/check.log)

# The same testbench built by Verilator, as the loop model builds the logic
check_verilator:
	@mkdir -p $(BUILD)
	@echo "logic: self-checking testbench, building with Verilator"
	verilator --binary --timing -j 1 -Wno-ZERODLY --top-module ctrl_check_tb -Mdir $(BUILD)/verilated_check \
	  $(SOURCES) $(CASES)/ctrl_check_tb.sv > $(BUILD)/verilated_check.log
	@echo "logic: self-checking testbench, running the Verilator build"
	@set -o pipefail; timeout $(LIMIT) $(BUILD)/verilated_check/Vctrl_check_tb | tee $(BUILD)/check_verilator.log
	@grep -q '^check finished$$' $(BUILD)/check_verilator.log || \
	  { echo "logic: Verilator testbench did not finish"; exit 1; }
	@$(call unlisted,$(BUILD)/check_verilator.log)

clean:
	rm -rf $(BUILD)
