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
extracted. Every row but the alignment bench's was printed by the CI run on a clean clone of 7bbdff9
started at 16:28 on 2026-12-24, which ran every bench at every corner and ended SIGNOFF OPEN; the vco and
discriminator figures equal those of the earlier CI runs. The real-number and linear models are fed by
block measurements at the same corner. Corners are typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 105 °C)
and fast (ff, 1.26 V, −40 °C).

| figure | limit | typical | slow | fast | run |
|---|---|---|---|---|---|
| lowest frequency, GHz | at most 3.12 | 2.928 | 2.806 | 3.080 | vco bench, schematic, CI run 2026-12-24 16:28 |
| highest frequency, GHz | at least 3.28 | 3.494 | 3.330 | 3.682 | vco bench, schematic, CI run 2026-12-24 16:28 |
| least band overlap, % of a step | at least 30 | 128.9 | 103.9 | 158.2 | vco bench, schematic, CI run 2026-12-24 16:28 |
| vctrl margin after temperature drift, mV | at least 0 (own row) | 227.7 | 157.0 | 232.9 | vco bench, schematic, CI run 2026-12-24 16:28 |
| least reach of a band, band steps | at least 2 (own row) | 2.37 | 2.11 | 2.70 | vco bench, schematic, CI run 2026-12-24 16:28 |
| collector voltage while conducting, V | at most 1.4 (own row) | 1.43 | 1.34 | 1.54 | vco bench, schematic, CI run 2026-12-24 16:28 |
| dead zone, reference leads / feedback leads, ps | 40 to 130 | 80.9 / 86.1 | 91.4 / 98.3 | 73.1 / 77.2 | discriminator bench, schematic, CI run 2026-12-24 16:28 |
| dead zone over 10 mismatch seeds, ps | 40 to 130 | 68.6 to 91.1 | | | discriminator bench, schematic, CI run 2026-12-24 16:28 |
| missed loss-of-lock flags | 0 | 0 | 0 | 0 | discriminator bench, schematic, CI run 2026-12-24 16:28 |
| activity threshold past the pump's edge, ps | at least 0 (own row) | 6.7 to 8.1 | 5.3 to 9.8 over the corners | | discriminator bench, schematic, CI run 2026-12-24 16:28 |
| worst idle leak into vctrl, pA | at most 50 (own row) | 9.9 | 4.9 | 23.6 | discriminator bench, schematic, CI run 2026-12-24 16:28 |
| pump charge 10 ps past the edge against I·Δt, % | ±30 (own row) | 379 | 502 | 284 | discriminator bench, schematic, CI run 2026-12-24 16:28 |
| closed-loop bandwidth, MHz | 2 to 5 | 3.29 | 4.73 | 4.56 | model bench (linear model fed by block benches), CI run 2026-12-24 16:28 |
| closed-loop peaking, dB | at most 1.5 | 0.63 | 1.00 | 0.62 | model bench, CI run 2026-12-24 16:28 |
| lock from cold start, band search included, µs | at most 20 | 9.35 | 10.94 | 8.20 | model bench (real-number models and RTL), CI run 2026-12-24 16:28 |
| 0.5 % frequency error flagged after, cycles | at most 1024 | 909 | 909 | 909 | model bench, CI run 2026-12-24 16:28 |
| false frequency flags over 20,000 cycles in lock | 0 | 0 | 0 | 0 | model bench, CI run 2026-12-24 16:28 |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | logic bench (model, typical parameters), CI run 2026-12-24 16:28 |
| loop locked under the stricter meter, 0.70 µs after a 20 ps release | 1 | 1 | 1 | 0 | loop bench, schematic, CI run 2026-12-24 16:28 |
| loop: drift over the lock window, ppm / distance from the zero, ps | below 3 / 10 | +1.08 / −0.01 | −0.25 / +0.32 | +3.75 / −1.76 | loop bench, schematic, CI run 2026-12-24 16:28 |
| loop: closed run's start from the open runs' estimate, ppm | none | +1.8 | −53.0 | +44.3 | loop bench, schematic, CI run 2026-12-24 16:28 |
| power in lock, mW | at most 36 | 21.17 | 19.42 | 22.36 | loop bench, schematic, CI run 2026-12-24 16:28 |
| PFD residual in lock, ps | ±20 (own row) | −11.1 | −4.0 | −7.2 | loop bench, schematic, CI run 2026-12-24 16:28 |
| model against transistors on the phase step, % | at most 20 | 30.3 | 61.8 | 112.7 | loop bench, schematic and real-number model, CI run 2026-12-24 16:28 |
| output swing, differential peak, V | none | 0.743 | 0.702 | 0.730 | loop bench, schematic, CI run 2026-12-24 16:28 |
| settling run locked, 3.40 µs after release (fitted oscillator as a sine tank, dividers, 15 ps step) | 1 | 1 | 1 | 1 | settling bench, schematic, CI run 2026-12-24 16:28 |
| settling: drift over the lock window, ppm / last failed the meter, µs | below 3 | +1.64 / 2.39 | +1.77 / 2.34 | +0.88 / 2.06 | settling bench, schematic, CI run 2026-12-24 16:28 |
| settling: frequency error at hand-over, ppm / at µs | none | +642 / 0.35 | +658 / 0.29 | +567 / 0.38 | settling bench, schematic, CI run 2026-12-24 16:28 |
| ten cycles: count / sign | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | ten_cycles bench, schematic, CI run 2026-12-24 16:28 |
| PFD residual over ten cycles, ps | none | −10.4 | +3.1 | −6.6 | ten_cycles bench, schematic, CI run 2026-12-24 16:28 |
| PFD error with the sampler on its zero, ps | none | −10.0 | −7.8 | −6.9 | alignment bench, schematic, 2026-12-23 |

The loop, settling, ten_cycles and model figures come from the CI run on a clean clone of 7bbdff9
started at 16:28 on 2026-12-24, in which every long run had its fixed length. The loop filter's R is now
11.4 kΩ at typical, 15 % above the first loop's, which speeds the tail after the 20 ps step where the
loop is slowest. The loop locks at typical and slow under the stricter meter (drift +1.08 and −0.25 ppm)
and not at fast. There the closed run started +44 ppm from the open runs' estimate, so it carried a
frequency step beside the phase error, and it drifts +3.75 ppm against 3 at the run's end; the design
notes say what is known of that offset. The settling run locks on the right point at every corner from
one VCO period and 500 ppm off. Its 15 ps step fails its own check against 5 ps, as the design notes
record. `signoff/pending` lists every row that is not met or not measured, with its reason.
The crossed corners are in `doc/crossings.rst`. `doc/lock.png` shows the typical loop run with the 11.4 kΩ filter (sampled phase error and the mean
of vctrl over each reference cycle; loop bench, schematic, signoff sim of 2026-12-24, whose figures the CI
run above repeats), and `doc/tuning.png` the tuning curves from the vco bench logs of the first
loop's CI run; `tools/plots.py` generates both.

### Run time

Every long run has a fixed simulated length set by count in its bench, and a CPU budget that includes
its tuning and pre-roll (architecture, Verification). Each bench prints its own CPU time as `cpu_s`.
The figures are from the CI run on a clean clone of 7bbdff9 started at 16:28 on 2026-12-24 on 8 cores,
which took 92 minutes in all (signoff's spec check 80.5 minutes, its fault reruns 10.4) against the 90
aimed at and CI's limit of 120, and ended SIGNOFF OPEN. The fast loop bench missed its budget (4,635
against 4,500 CPU s), and the whole run missed 90 minutes; both stand on the pending list as `ci_time`.
Earlier runs of the same decks on this machine took 82 to 106.5 minutes, with CPU times that differed by
up to a third from run to run.

| bench | simulated after release | budget, CPU s | typical | slow | fast |
|---|---|---|---|---|---|
| loop | 0.70 µs | 4500 | 3833 | 3367 | 4635 |
| settling | 3.40 µs at a 15 ps step | 5100 | 3335 | 3154 | 3429 |
| ten_cycles | ten reference cycles | 1200 | 987 | 975 | 1136 |
| model | | 600 | 334 | 341 | 396 |

The fast loop bench sets the end of the spec check: its kick, probe and open runs end about 23 minutes
in, and its closed run takes about 57 minutes more (3,448 CPU s). The other long benches had ended by
then.

## Tools

The project needs these on the machine:

- `signoff`, the sign-off command (`signoff help`). Only a last line of SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed stands on the pending list.
- ngspice 45, xschem, Icarus Verilog 13, Verilator and Yosys (with read_slang), with the IHP SG13G2 kit
  under `$PDK_ROOT`.
- Python 3 with the packages in `requirements.txt` (matplotlib only for `tools/plots.py`).

## Use

```
make test        # unit tests, then signoff run on every configuration in signoff/ (what CI runs)
make loop        # the whole transistor loop at the typical corner, with the model's agreement
make blocks      # block benches that no row reads (CORNER=typ, slow or fast)
make crossings   # each block's shortest bench at the crossed corners, outside CI
make thresholds  # the discriminator's thresholds on the ten mismatch seeds at typical, outside CI
make settling-step  # the settling run's 15 ps step against 5 ps over one window (CORNER=typ), outside CI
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
| `tools/` | netlist lint and the plot generator |
| `doc/` | datasheet, design review and design notes |
