# 3.2 GHz sub-sampling PLL on IHP SG13G2

This is a hard-IP clock multiplier for an LPDDR5-6400 PHY. It multiplies a 100 MHz reference by 32 to
3.2 GHz from a single 1.2 V supply. In lock the loop has no divider in its path: a sub-sampling phase
detector (SSPD) samples the buffered LC oscillator at each reference edge, and a pulsed transconductor
pumps the held voltage into a passive second-order filter. A frequency-locked helper (CML divide-by-2,
TSPC divide-by-16, NOR-reset PFD, pulse-width discriminator and a plain pump) brings the oscillator into
the sampler's capture range and falls silent inside its dead zone. A small piece of SystemVerilog hands
the loop over from the helper to the SSPD.

Every analog block is a transistor schematic in xschem on the kit's devices, and no block is drawn yet.
Control logic in SystemVerilog (`rtl/`) sequences start-up, searches the band, hands the loop over,
declares lock and watches the frequency. Real-number models of every block close the loop around it in
Icarus, and a linear loop model gives bandwidth and peaking from the block benches at each corner. The
noise and spur budgets and the layout are still to come (see `signoff/pending`).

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

All figures are from ngspice 45 and Icarus simulations of the schematics, since no layout is drawn or
extracted, and from the kit's OpenROAD flow for the logic. Every row but the alignment bench's was
printed by the CI run on a clean clone of 7bc67b2 started at 07:21 on 2026-12-25, which ran every bench
at every corner and ended SIGNOFF OPEN with exit 0. The real-number and linear models are fed by block
measurements at the same corner. Corners are typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 105 °C) and
fast (ff, 1.26 V, −40 °C).

| figure | limit | typical | slow | fast | run |
|---|---|---|---|---|---|
| lowest frequency, GHz | at most 3.12 | 2.924 | 2.806 | 3.072 | vco bench, schematic |
| highest frequency, GHz | at least 3.28 | 3.492 | 3.330 | 3.677 | vco bench, schematic |
| least band overlap, % of a step | at least 30 | 149.5 | 119.1 | 183.6 | vco bench, schematic |
| vctrl margin after temperature drift, mV | at least 0 (own row) | 203.2 | 174.1 | 262.7 | vco bench, schematic |
| least reach of a band, band steps | at least 2 (own row) | 2.59 | 2.26 | 2.96 | vco bench, schematic |
| collector voltage while conducting, V | at most 1.4 (own row) | 1.41 | 1.34 | 1.52 | vco bench, schematic |
| dead zone, reference leads / feedback leads, ps | 40 to 130 | 80.9 / 86.1 | 91.4 / 98.3 | 73.1 / 77.2 | discriminator bench, schematic |
| dead zone over 10 mismatch seeds, ps | 40 to 130 | 68.6 to 91.1 | | | discriminator bench, schematic |
| missed loss-of-lock flags | 0 | 0 | 0 | 0 | discriminator bench, schematic |
| activity threshold past the pump's edge, ps | at least 0 (own row) | 6.7 to 8.1 | 7.7 to 9.8 | 5.3 to 6.6 | discriminator bench, schematic |
| worst idle leak into vctrl, pA | at most 50 (own row) | 9.9 | 4.9 | 23.6 | discriminator bench, schematic |
| pump charge 10 ps past the edge against I·Δt, % | ±30 (own row) | 379 | 502 | 284 | discriminator bench, schematic |
| closed-loop bandwidth, MHz | 2 to 5 | 3.13 | 4.14 | 3.99 | model bench (linear model fed by block benches) |
| closed-loop peaking, dB | at most 1.5 | 0.64 | 0.57 | 0.65 | model bench |
| lock from cold start, band search included, µs | at most 20 | 10.73 | 12.21 | 10.48 | model bench (real-number models and RTL) |
| 0.5 % frequency error flagged after, cycles | at most 1024 | 909 | 909 | 909 | model bench |
| false frequency flags over 20,000 cycles in lock | 0 | 0 | 0 | 0 | model bench |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | logic bench (model, typical parameters) |
| logic: worst slack at the slow and fast Liberty with 5 % derate, ns / routing violations | at least 0 / 0 | +0.050 / 0 | | | flow bench (kit's OpenROAD flow, 2,483 cells) |
| loop locked under the stricter meter, 0.70 µs after a 20 ps release | 1 | 1 | 1 | 1 | loop bench, schematic |
| loop: drift over the lock window, ppm / distance from the zero, ps | below 3 / 10 | +2.21 / −0.48 | +0.01 / +1.33 | +1.65 / −0.28 | loop bench, schematic |
| loop: closed run's start from the open runs' estimate, ppm | ±10 | −2.5 | −8.2 | −4.7 | loop bench, schematic |
| loop: bandwidth / peaking of its own step response, MHz / dB | none | 3.15 / 0.63 | 4.43 / 0.64 | 3.75 / 0.74 | loop bench, schematic (a fit of the linear loop) |
| power in lock, mW | at most 36 | 21.54 | 19.78 | 22.79 | loop bench, schematic |
| PFD residual in lock, ps | ±20 (own row) | −8.0 | −2.5 | −7.2 | loop bench, schematic |
| model against transistors on the phase step, % | at most 20 | 11.8 | 13.9 | 13.9 | loop bench, schematic and real-number model |
| linear loop against transistors on the phase step, % | none | 2.9 | 3.9 | 7.5 | loop bench, schematic and linear model |
| output swing, differential peak, V | none | 0.740 | 0.698 | 0.728 | loop bench, schematic |
| settling run locked, 3.40 µs after release (fitted oscillator as a sine tank, dividers, 15 ps step) | 1 | 1 | 1 | 1 | settling bench, schematic |
| settling: drift over the lock window, ppm / last failed the meter, µs | below 3 | +1.54 / 2.44 | +2.23 / 2.48 | +1.16 / 2.23 | settling bench, schematic |
| settling: frequency error at hand-over, ppm / SSPD enabled at, µs | none | +590 / 0.34 | +633 / 0.29 | +558 / 0.38 | settling bench, schematic |
| ten cycles: count / sign | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | ten_cycles bench, schematic |
| PFD residual over ten cycles, ps | none | −5.8 | +1.0 | −7.6 | ten_cycles bench, schematic |
| PFD error with the sampler on its zero, ps | none | −5.6 | | | alignment bench, schematic, 2026-12-25 |

The loop locks at every corner under the stricter meter, and its closed run starts within 8.2 ppm of
the open runs' estimate, since the oscillator's varactor gates settle in about 5 ns and a start run of
the oscillator with its loads corrects the estimate over the free cycles. The models take K_VCO, its
lag and the tank-to-buffer delay from a vctrl step of the oscillator with its real loads, and agree
with the transistors within 14 % at every corner. The bandwidth still spreads from 3.1 to 4.1 MHz,
because K_VCO at the lock point does, and the pending list carries that with the pump charge, the
collector voltage and the rows whose benches are not built. The settling run locks on the right point
at every corner from one VCO period and 500 ppm off. `signoff/pending` lists every row that is not met
or not measured, with its reason.

The crossed corners are in `doc/crossings.rst`. `doc/lock.png` shows the typical loop run (sampled
phase error and the mean of vctrl over each reference cycle; loop bench, schematic, signoff sim of
2026-12-25, whose figures the CI run above repeats), and `doc/tuning.png` the tuning curves from the vco
bench logs of the first loop's CI run; `tools/plots.py` generates both.

### Run time

Every long run has a fixed simulated length set by count in its bench, and a CPU budget that includes
its tuning and pre-roll (architecture, Verification). Each bench prints its own CPU time as `cpu_s`.
The figures are from the CI run on a clean clone of 7bc67b2 started at 07:21 on 2026-12-25 on 8 cores,
which took 85.7 minutes in all (signoff's spec check 72.1 minutes, its fault reruns 12.3) against the
90 aimed at and CI's limit of 120. Every long bench kept its budget. Two more benches of the specification
(noise and the spur bench) and the drawn sspd's configuration are still to be added.

| bench | simulated after release | budget, CPU s | typical | slow | fast |
|---|---|---|---|---|---|
| loop | 0.70 µs | 4500 | 3019 | 2744 | 3610 |
| settling | 3.40 µs at a 15 ps step | 5100 | 2594 | 2499 | 2699 |
| ten_cycles | ten reference cycles | 1200 | 806 | 751 | 917 |
| model | | 600 | 401 | 399 | 430 |

The fast loop bench sets the end of the spec check: its closed run takes 2,491 CPU s after its start
and open runs. The flow bench takes 5.3 minutes on 2 cores, beside the long benches.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command (`signoff help`). Only a last line of SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed stands on the pending list.
- ngspice 45, xschem, Icarus Verilog 13, Verilator and Yosys (with read_slang), with the IHP SG13G2 kit
  under `$PDK_ROOT`.
- OpenROAD with its stock flow under `$FLOW_HOME`, and KLayout, for the logic's layout.
- Python 3 with the packages in `requirements.txt` (matplotlib only for `tools/plots.py`).

## Use

```
make test        # unit tests, then signoff run on every configuration in signoff/ (what CI runs)
make loop        # the whole transistor loop at the typical corner, with the model's agreement
make blocks      # block benches that no row reads (CORNER=typ, slow or fast)
make crossings   # each block's shortest bench at the crossed corners, outside CI
make thresholds  # the discriminator's thresholds on the ten mismatch seeds at typical, outside CI
make settling-step  # the settling run's 15 ps step against 5 ps over one window (CORNER=typ), outside CI
make flow        # the control logic through the kit's OpenROAD flow in build/flow
```

`make test` is what CI runs (`.ci/run`). It runs every bench at every corner in parallel, in the order
of the rows that read them, and every bench prints the CPU time of all its simulations as `cpu_s`.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | one schematic per leaf block, each size with its reason |
| `spice/` | the coil model and the top level `pll_analog.spice` with its wire loads |
| `rtl/` | the control logic: sequencer, band search, register port, frequency monitor, hand-over |
| `model/` | linear loop model, block measurements, real-number models and the logic's closed-loop bench |
| `bench/` | ngspice decks, the loop, settling and ten-cycle scripts, and the block benches' configuration |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `tests/` | unit tests of our own measurements, RTL testbenches, planted faults and test inputs |
| `flow/` | the logic's configuration, constraints and script for the kit's OpenROAD flow |
| `tools/` | netlist lint and the plot generator |
| `doc/` | datasheet, design review and design notes |
