# 3.2 GHz sub-sampling PLL on IHP SG13G2

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)

.PHONY: all netlists test unit signoff loop blocks flow clean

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

unit: all rtl-lint
	python3 -m pytest -q tests

signoff: all
	@test -n "$(CONFIGS)" || { echo "no sign-off configuration under signoff/"; exit 1; }
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# MAIN JOB
# The whole transistor loop at the typical corner, printing its lock figures.
loop: all
	signoff sim signoff/pll.toml loop --corner typ

# FLOW
# The control logic through the kit's stock OpenROAD flow in build/flow, printing the routed slack at
# the slow and fast corners and the routing's violations.
flow:
	python3 flow/flow.py --folder build/flow

# BLOCK BENCHES
# Benches that no row reads, at one corner (CORNER=slow or fast for the others).
CORNER ?= typ
BLOCK_BENCHES := vco_core sspd divider ref_buffer pfd bias output_buffer alignment

blocks: all
	signoff sim bench/blocks.toml $(BLOCK_BENCHES) --corner $(CORNER) --out build/blocks/$(CORNER)

# SETTLING STEP
# The settling run's 15 ps step against the kit's 5 ps over the same window after release, at one
# corner, outside the CI and `make test`: held voltages, distance from the zero, drift and hand-over.
.PHONY: settling-step
settling-step: all
	signoff sim bench/blocks.toml settling_step --corner $(CORNER) --out build/settling_step/$(CORNER)

# VCO START
# vco_core's start with its loads and a stiff vctrl at one corner, outside the CI and `make test`: the
# drift against the frequency at 400 ns and the mean current into vctrl.
.PHONY: vco-start
vco-start: all
	signoff sim bench/blocks.toml vco_start --corner $(CORNER) --out build/vco_start/$(CORNER)

# CROSSINGS
# Each block's shortest bench once at the crossed corners of bench/crossings.toml, outside the CI
# and `make test`. Two runs go at a time.
CROSSING_CORNERS := slow_cold,fast_hot,slow_bcs,fast_wcs
CROSSING_BENCHES := vco discriminator sspd divider ref_buffer pfd bias output_buffer

.PHONY: crossings
crossings: all
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 2 \
	  --out build/crossings

# THRESHOLDS
# The discriminator's pump edge, loss-of-lock and activity thresholds on each of the ten fixed mismatch
# seeds at typical, outside the CI and `make test`. Two runs go at a time. Each seed's figures are
# gathered from its log into build/thresholds/figures.txt, and a seed whose log lacks one fails.
THRESHOLD_RUNS := build/thresholds/runs/spec/thresholds
THRESHOLD_FIGURES := deadzone_ps lol_deadzone_ps lol_margin_ps activity_deadzone_ps activity_margin_ps \
  lol_missed activity_early

.PHONY: thresholds
thresholds: all
	@rm -f build/thresholds/figures.txt
	signoff sim bench/blocks.toml thresholds --corner typ --samples 10 --at full_sweeps=1 -j 2 \
	  --out build/thresholds/runs
	@for sample in 1 2 3 4 5 6 7 8 9 10; do \
	  log=$(THRESHOLD_RUNS)/typ_full_sweeps_1.0_sample_$$sample/run.log; \
	  echo "sample $$sample"; \
	  for figure in $(THRESHOLD_FIGURES); do \
	    grep -E "^$$figure = -?[0-9.]+(e[-+]?[0-9]+)?$$" $$log || { echo "sample $$sample printed no $$figure" >&2; exit 1; }; \
	  done; \
	done > build/thresholds/figures.partial
	mv build/thresholds/figures.partial build/thresholds/figures.txt
	cat build/thresholds/figures.txt

clean:
	rm -rf build
