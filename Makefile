CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all rtl layout test logic check signoff conv sine flow plots clean

all: rtl

rtl:
	$(MAKE) -C rtl

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))

# build/CELL.gds from layout/CELL.tcl, for every drawn block
# a script stops before writing on a failed check of its own, which fails the target;
# rhigh bodies then get the layers that Magic leaves out of the GDS
layout:
	@mkdir -p build
	@for cell in $(LAYOUTS); do \
	    rm -f build/$$cell.gds; \
	    echo "magic layout/$$cell.tcl"; \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null >build/$$cell.magic.log 2>&1 \
	        || { tail -20 build/$$cell.magic.log; exit 1; }; \
	    test -f build/$$cell.gds || { tail -20 build/$$cell.magic.log; exit 1; }; \
	    $(PYTHON_EXE) layout/lib/resistor_layers.py build/$$cell.gds || exit 1; \
	done

test: rtl
	tclsh tests/measure_test.tcl
	tclsh tests/converter_test.tcl
	tclsh tests/bench_test.tcl
	tclsh tests/array_weights_test.tcl
	tclsh tests/dac_steps_test.tcl
	tclsh tests/blocks_test.tcl
	tclsh tests/spectrum_test.tcl
	tclsh tests/model_test.tcl
	tclsh tests/bias_wake_test.tcl
	tclsh tests/sine_post_test.tcl
	tclsh tests/node_wiring_test.tcl
	tclsh tests/ladder_taps_test.tcl
	tclsh flow/tests/reports_test.tcl
	tclsh flow/tests/activity_test.tcl
	tclsh flow/tests/routed_bench_test.tcl
	tclsh flow/tests/flow_test.tcl
	openroad -no_init -exit flow/tests/strobes_test.tcl
	openroad -no_init -exit flow/tests/clock_gates_test.tcl
	$(MAKE) -C tb

# the controller benches around the real-number model, as the signoff bench logic runs them
logic:
	$(MAKE) -C tb logic

# ngspice runs one thread each; signoff spreads the runs over the cores
signoff: rtl layout
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

check: test signoff

conv: rtl layout
	signoff sim signoff/mousa.toml conv_typ --corner $(CORNER)
	@cat build/signoff/mousa.sim.conv_typ/spec/conv_typ/$(CORNER)/conversions.txt

# near-Nyquist tone on the transistors and on the model, outside CI (about an hour of CPU)
sine: rtl layout
	signoff sim benches/blocks.toml conv_sine --corner tt
	@cat build/signoff/blocks.sim.conv_sine/spec/conv_sine/tt/sine.txt

# the controller through the OpenROAD flow into build/flow, as the flow bench runs it
flow:
	tclsh flow/flow.tcl

clean:
	rm -rf build

# the committed PNGs and their data files come from these runs
plots:
	cd doc/plots && gnuplot conv_typ.gp && gnuplot model.gp
