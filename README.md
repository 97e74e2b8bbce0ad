# 3.2 GHz sub-sampling PLL on IHP SG13G2

This is a hard-IP clock multiplier for an LPDDR5-6400 PHY. It multiplies a 100 MHz reference by 32 to
3.2 GHz from a single 1.2 V supply. In lock the loop has no divider in its path: a sub-sampling phase
detector (SSPD) samples the buffered LC oscillator at each reference edge, and a pulsed transconductor
pumps the held voltage into a passive second-order filter. A frequency-locked helper (CML divide-by-2,
TSPC divide-by-16, NOR-reset PFD, pulse-width discriminator and a plain pump) brings the oscillator into
the sampler's capture range and falls silent inside its dead zone. A small piece of SystemVerilog hands
the loop over from the helper to the SSPD.

Every analog block is a first-cut transistor schematic in xschem on the kit's devices. No block is
drawn yet, and the sequencer, band search, models, noise and spur budgets are still to come (see
`signoff/pending`).

## Block diagram

```
 ref_in ─► ref_buffer ─┬─ sample_clock ─► sspd (sampler, pulser, gm pump) ──┐
                       │                      ▲ sspd_enable                 ├─► loop_filter ─ vctrl ─► vco_core ═══ coil
                       └─ pfd_reference ─► pfd ─► discriminator ─► fll_pump ┘                               │
                          (replica delay)   ▲          ├─► lol_flop ─► lol                                   │
                                            │          └─► activity flop ─► hand-over logic ─► sspd_enable   │
                                            └── tspc_divider ◄─ cml_to_cmos ◄─ cml_divider ◄─ sampler_buffer ┤
                                                  gate, state                  (replica)      sampler_buffer ┤
                                                                                              output_buffer ─┴─► clk_out to PHY
 bias ─► every analog block (reference currents, vmid, vcm)
```

## Results

All figures are from ngspice 45 simulations of the schematics (no layout is extracted), run by
`signoff sim signoff/pll.toml BENCH --corner CORNER` or by the whole `signoff run signoff/pll.toml`.
Corners are typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 105 °C) and fast (ff, 1.26 V, −40 °C).

| figure | limit | typical | slow | fast | run |
|---|---|---|---|---|---|
| lowest frequency, GHz | at most 3.12 | 2.919 | 2.798 | 3.071 | vco bench, schematic |
| highest frequency, GHz | at least 3.28 | 3.482 | 3.317 | 3.671 | vco bench, schematic |
| least band overlap, % of a step | at least 30 | 132 | 108 | 158 | vco bench, schematic |
| vctrl margin after temperature drift, mV | at least 0 (own row) | 152 | see CI | see CI | vco bench, schematic |
| dead zone, reference leads / feedback leads, ps | 40 to 130 | 80.0 / 81.3 | 93.8 / 94.3 | 69.5 / 70.8 | discriminator bench, schematic |
| dead zone over 10 mismatch seeds, ps | 40 to 130 | 72.3 to 90.5 | | | discriminator bench, schematic |
| missed loss-of-lock flags | 0 | 0 | 0 | 0 | discriminator bench, schematic |
| loop locked | 1 | LOOP_LOCKED | | | loop bench, schematic |
| power, mW | at most 36 | LOOP_POWER | | | loop bench, schematic |
| PFD residual in lock, ps | ±20 (own row) | TEN_RESIDUAL | | | ten_cycles bench, schematic |
| ten cycles: count / sign | 1 / 1 | TEN_COUNT / TEN_SIGN | | | ten_cycles bench, schematic |
| settling from one VCO period off | 1 | SETTLING_LOCKED | | | settling bench, fitted oscillator and dividers, other blocks schematic |

The CI run prints every row at every corner, and `signoff/pending` lists each one that is not met
yet, with its reason. Jitter, spur, bandwidth and lock time have no figure yet, because their benches
and the model are not built.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command (`signoff help`). Only a last line of SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed stands on the pending list.
- ngspice 45, xschem and Icarus Verilog, with the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with the packages in `requirements.txt` (matplotlib only for `tools/plots.py`).

## Use

```
make loop       # the whole transistor loop at the typical corner, printing its lock figures
make test       # unit tests, then signoff run on every configuration in signoff/
```

`make loop` takes about an hour and a half of one core. `make test` is what CI runs (`.ci/run`), and it
runs every bench at every corner in parallel.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | one schematic per leaf block, each size with its reason |
| `spice/` | the coil model and the top level `pll_analog.spice` with its wire loads |
| `rtl/` | the SSPD hand-over logic |
| `bench/` | ngspice decks and the loop, settling and ten-cycle scripts with their measurements |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `tests/` | unit tests of our own measurements, RTL testbench, planted faults and test inputs |
| `tools/` | netlist lint and the plot generator |
| `doc/` | datasheet, design review and design notes |
