ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
TB      := $(ROOT)/tb
BUILD   := $(ROOT)/build/tb
DUT     ?= $(ROOT)/rtl/mousa_ctrl.sv
IVERILOG = iverilog -g2012 -Wall -Wno-timescale

.PHONY: all bench reset clean

all: bench reset

$(BUILD):
	mkdir -p $@

# BENCH
bench: | $(BUILD)
	$(IVERILOG) -o $(BUILD)/tb_mousa_ctrl.vvp $(TB)/tb_mousa_ctrl.sv $(DUT)
	vvp -n $(BUILD)/tb_mousa_ctrl.vvp > $(BUILD)/tb_mousa_ctrl.log 2>&1; tail -8 $(BUILD)/tb_mousa_ctrl.log
	grep -qx 'failures = 0' $(BUILD)/tb_mousa_ctrl.log

# RESET TEST
reset: | $(BUILD)
	$(IVERILOG) -o $(BUILD)/tb_mousa_ctrl_reset.vvp $(TB)/tb_mousa_ctrl_reset.sv $(DUT)
	vvp -n $(BUILD)/tb_mousa_ctrl_reset.vvp > $(BUILD)/tb_mousa_ctrl_reset.log 2>&1; cat $(BUILD)/tb_mousa_ctrl_reset.log
	grep -qx 'unknown_outputs = 0' $(BUILD)/tb_mousa_ctrl_reset.log
	grep -qx 'reset_value_errors = 0' $(BUILD)/tb_mousa_ctrl_reset.log

clean:
	rm -rf $(BUILD)
