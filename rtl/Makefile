ROOT      := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
RTL       := $(ROOT)/rtl
BUILD     := $(ROOT)/build/cosim
NGSPICE   ?= ngspice
SHIM_SRC  ?= $(abspath $(dir $(shell command -v $(NGSPICE)))/../share/ngspice/scripts/src)

SOURCES   := $(RTL)/mousa_ctrl_cosim.v $(RTL)/mousa_ctrl.sv
LIBRARY   := $(BUILD)/mousa_ctrl_cosim.so

.PHONY: all clean

all: $(LIBRARY)

# SHIM
# The stock shim reads output bit i as (1 << i), an int, so bits 31 to 35 of the 36-bit
# output vector come out wrong. vlnggen searches ./src before its own folder, so it
# compiles this copy with 64-bit masks instead.
$(BUILD)/src/verilator_shim.cpp: $(SHIM_SRC)/verilator_shim.cpp
	mkdir -p $(BUILD)/src/ngspice
	cp $(SHIM_SRC)/verilator_main.cpp $(BUILD)/src/
	cp $(SHIM_SRC)/ngspice/*.h $(BUILD)/src/ngspice/
	sed 's/(1 << /(1ULL << /g' $< > $@
	! grep -q '(1 << ' $@

# LIBRARY
# vlnggen writes into the current folder and names the library after the first .v file.
$(LIBRARY): $(SOURCES) $(BUILD)/src/verilator_shim.cpp
	rm -rf $(BUILD)/mousa_ctrl_cosim_obj_dir $@
	cd $(BUILD) && $(NGSPICE) vlnggen -- --top-module mousa_ctrl_cosim $(SOURCES) > vlnggen.log 2>&1
	test -f $@ || { tail -20 $(BUILD)/vlnggen.log; exit 1; }

clean:
	rm -rf $(BUILD)
