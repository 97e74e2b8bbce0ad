# 3.2 GHz sub-sampling PLL on IHP SG13G2

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlists test unit signoff loop clean

all: netlists rtl

include bench/rtl.mk

# NETLISTS
# xschem needs a writable ~/.xschem, so it gets a HOME of its own under build/.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch tools/netlint.py
	@mkdir -p build/xschem build/home/.xschem
	@rm -f $@
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $<"; exit 1; }
	python3 tools/netlint.py $@ || { rm -f $@; exit 1; }

# TESTS
# The README's test command: unit tests, then every sign-off configuration whole.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: unit signoff

unit: all
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# MAIN JOB
# The whole transistor loop at the typical corner, printing its lock figures.
loop: all
	signoff sim signoff/pll.toml loop --corner typ

clean:
	rm -rf build
