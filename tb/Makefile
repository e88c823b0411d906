TB := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

.PHONY: all logic test clean

all: test logic

# the runner's own tests, then both benches, failing on any count above 0
test:
	tclsh $(TB)/logic_test.tcl

logic:
	tclsh $(TB)/logic.tcl -strict

clean:
	rm -rf $(TB)/../build/tb
