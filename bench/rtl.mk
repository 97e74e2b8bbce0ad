# RTL FOR CO-SIMULATION
# ngspice's ivlng shim connects the first top-level module it finds, so a compiled file holds the
# module and its own submodules only, never a testbench. The package goes first.
RTL_PACKAGE := rtl/pll_control_pkg.sv
RTL_SOURCES := $(RTL_PACKAGE) $(sort $(filter-out $(RTL_PACKAGE),$(wildcard rtl/*.sv)))
RTL_TOPS := sspd_handover pll_control

.PHONY: rtl rtl-lint

rtl: $(RTL_TOPS:%=build/rtl/%.vvp)

build/rtl/sspd_handover.vvp: rtl/sspd_handover.sv
build/rtl/pll_control.vvp: $(RTL_SOURCES)

build/rtl/%.vvp:
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s $* -o $@ $^

# LINT
# The same sources through Verilator and through the slang front end of Yosys, as the flow will
# read them. Verilator warns that the port name reference is a common C++ word, which only
# matters for its C++ model, so that warning is off.
rtl-lint: $(RTL_SOURCES)
	verilator --lint-only -Wall -Wno-SYMRSVDWORD --top-module pll_control $(RTL_SOURCES)
	yosys -q -p "read_slang $(RTL_SOURCES) --top pll_control; hierarchy -check -top pll_control; proc; check -assert"
