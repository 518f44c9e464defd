# Bacrys control logic: lint, reset test, synthesis check

SOURCES := bacrys_pkg.sv bacrys_sync.sv bacrys_reset_sync.sv bacrys_sigma_delta.sv \
           bacrys_ref_domain.sv bacrys_ref_monitor.sv bacrys_search.sv bacrys_track.sv \
           bacrys_seq.sv bacrys_regs.sv bacrys_ctrl.sv
BUILD   := ../build/work/logic-rtl

.PHONY: all lint clean

all: lint

# Verilator and Icarus must both accept the design without warnings
lint:
	@mkdir -p $(BUILD)
	verilator --lint-only -Wall --top-module bacrys_ctrl $(SOURCES)
	iverilog -g2012 -Wall -o $(BUILD)/lint.vvp $(SOURCES)

clean:
	rm -rf $(BUILD)
