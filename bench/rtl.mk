# RTL FOR CO-SIMULATION
# ngspice's ivlng shim connects the first top-level module it finds, so a compiled file holds the
# module and its own submodules only, never a testbench.
RTL_TOPS := sspd_handover

.PHONY: rtl

rtl: $(RTL_TOPS:%=build/rtl/%.vvp)

build/rtl/%.vvp: rtl/%.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<
