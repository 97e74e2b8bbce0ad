Crossed corners
===============

The sign-off corners pair slow transistors with a hot junction and high passives, and fast transistors
with a cold junction and low passives. The specification's ranges allow other pairings, so before the
corners count as closed we run each block's shortest bench once at four crossings of them. The runs
are made by ``make crossings`` from their own configuration, ``bench/crossings.toml``, which CI never
reads. No row of the sign-off is judged there. We hold each figure against the row it would answer or
against the block's design target by hand, below.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - vdd, V
     - junction, °C
     - rppd and MIM
     - HBT
     - coil_l_scale
   * - slow_cold
     - ss
     - 1.14
     - −40
     - wcs
     - wcs
     - 1.02
   * - fast_hot
     - ff
     - 1.14
     - 105
     - bcs
     - bcs
     - 0.98
   * - slow_bcs
     - ss
     - 1.14
     - 105
     - bcs
     - wcs
     - 0.98
   * - fast_wcs
     - ff
     - 1.26
     - −40
     - wcs
     - bcs
     - 1.02

slow_bcs and fast_wcs are the sign-off's slow and fast corners with the passives swapped. The HBT
corner follows the transistors' side, and the coil's spread follows the passives.

Benches
-------

Each block is run on its own bench: the vco bench for the oscillator (16 bands at three vctrl values
and the temperature drift), the discriminator bench for the PFD, discriminator, pump and loss-of-lock
flop, and the block benches of sspd, divider, ref_buffer, pfd, bias and output_buffer. Every figure
below is from ngspice 45 on the schematic netlists of commit 34e9c05, run on 2026-12-23. A run takes
16 to 18 CPU minutes on the vco bench, 12 to 14 on sspd, 10 to 12 on divider, 5 to 8 on the
discriminator, 3 on pfd and under one on bias and output_buffer, so the whole set takes about four
CPU hours. In this release it was not run whole:

- vco, discriminator and sspd at every crossing, and divider at slow_cold and fast_hot, came from one
  ``make crossings`` run, which was stopped after them.
- pfd, bias and output_buffer ran at every crossing with ``signoff sim bench/crossings.toml pfd bias
  output_buffer --corner slow_cold,fast_hot,slow_bcs,fast_wcs -j 1``.
- divider at slow_bcs and fast_wcs and ref_buffer at every crossing were not run.
- The sspd deck that signoff wrote for slow_cold was run once more by hand with ``.options
  rshunt=1e12`` added, as the failure below explains.

Results
-------

A target is a block's design target from the architecture or the design notes, and the kit limit is
the npn13G2's BVCEO. Where the discriminator bench prints both signs, the value with the reference
leading comes first. Pump currents are given as up / down.

slow_cold
~~~~~~~~~

Slow transistors at the cold end, with high passives. Every block that ran works here, the sspd only
with a shunt that lets its operating point converge. The dead zone is long, and the bias currents are
the lowest of all corners.

======================================================  =======================  ==============================  =========
figure                                                  value                    limit or target                 met
======================================================  =======================  ==============================  =========
vco: lowest frequency, GHz                              2.787                    at most 3.12 (tuning_low)       yes
vco: highest frequency, GHz                             3.333                    at least 3.28 (tuning_high)     yes
vco: least band overlap, % of a step                    102.5                    at least 30 (band_overlap)      yes
vco: vctrl margin after drift, mV                       157                      at least 0 (band_drift)         yes
vco: least band reach, steps                            2.08                     target at least 2.0             yes
vco: K_VCO in the locking band, MHz/V                   151.7                    target 130 ±20 %                yes
vco: collector voltage while conducting, V              1.281                    kit limit 1.4 (BVCEO)           yes
discriminator: dead zone, ps                            115.8 / 122.3            40 to 130 (dead_zone)           yes
discriminator: dead zone, ps                            115.8 / 122.3            target 50 to 110                no
discriminator: loss-of-lock margin, ps                  17.0 / 18.3              target 10 to 15                 no, wider
discriminator: activity margin, ps                      9.8 / 8.0                target 5 to 10                  yes
discriminator: missed loss-of-lock flags                0                        0 (loss_of_lock_catch)          yes
sspd: bench as signoff runs it                          no operating point       runs                            failed
sspd: held slope, mV/ps (shunt)                         7.70                     target 10                       no
sspd: gain, µA/rad (shunt)                              1.52                     target 1.75                     no
sspd: lock point after the buffer crossing, ps (shunt)  34.9                     replica covers 19 to 35         yes
sspd: correct-sign range, ps (shunt)                    −157.9 to 154.6          wider than the dead zone        yes
divider: cycles a divided period                        32 at 2.9, 3.5, 3.2 GHz  32                              yes
divider: count error, state drift                       0, 0                     0, 0                            yes
divider: least gated pulse ratio                        0.998                    target 1, no runt               yes
pfd: pump current at vdd/2, µA                          95.5 / 94.8              target 100                      yes
pfd: loss-of-lock flop set, cleared                     1, 1                     1, 1                            yes
ref_buffer: bench                                       not run                  runs                            not run
bias: vmid, V                                           0.570                    vdd/2                           yes
bias: output current, µA                                32.8 to 33.2             35 to 75, the ref_buffer sweep  no
bias: start-up after the supply ramp, µs                0.78                     within the 3 µs wait            yes
output_buffer: swing, differential peak, V              0.594                    target at least 0.5             yes
output_buffer: tank load, fF                            16.0                     target at most 40               yes
======================================================  =======================  ==============================  =========

fast_hot
~~~~~~~~

Fast transistors at the hot end and low supply, with low passives. The oscillator's lowest frequency
keeps 14 MHz of margin. The activity margin falls just under its target.

==============================================  =======================  ==============================  =======
figure                                          value                    limit or target                 met
==============================================  =======================  ==============================  =======
vco: lowest frequency, GHz                      3.106                    at most 3.12 (tuning_low)       yes
vco: highest frequency, GHz                     3.677                    at least 3.28 (tuning_high)     yes
vco: least band overlap, % of a step            130.4                    at least 30 (band_overlap)      yes
vco: vctrl margin after drift, mV               113                      at least 0 (band_drift)         yes
vco: least band reach, steps                    2.41                     target at least 2.0             yes
vco: K_VCO in the locking band, MHz/V           122.7                    target 130 ±20 %                yes
vco: collector voltage while conducting, V      1.443                    kit limit 1.4 (BVCEO)           no
discriminator: dead zone, ps                    68.4 / 73.1              40 to 130 (dead_zone)           yes
discriminator: loss-of-lock margin, ps          10.6 / 11.6              target 10 to 15                 yes
discriminator: activity margin, ps              5.6 / 4.4                target 5 to 10                  no
discriminator: missed loss-of-lock flags        0                        0 (loss_of_lock_catch)          yes
sspd: held slope, mV/ps                         8.33                     target 10                       no
sspd: gain, µA/rad                              1.45                     target 1.75                     no
sspd: lock point after the buffer crossing, ps  23.7                     replica covers 19 to 35         yes
sspd: correct-sign range, ps                    −157.9 to 154.6          wider than the dead zone        yes
divider: cycles a divided period                32 at 2.9, 3.5, 3.2 GHz  32                              yes
divider: count error, state drift               0, 0                     0, 0                            yes
divider: least gated pulse ratio                0.976                    target 1, no runt               yes
pfd: pump current at vdd/2, µA                  102.1 / 101.4            target 100                      yes
pfd: loss-of-lock flop set, cleared             1, 1                     1, 1                            yes
ref_buffer: bench                               not run                  runs                            not run
bias: vmid, V                                   0.570                    vdd/2                           yes
bias: output current, µA                        72.4 to 72.7             35 to 75, the ref_buffer sweep  yes
bias: start-up after the supply ramp, µs        0.86                     within the 3 µs wait            yes
output_buffer: swing, differential peak, V      0.672                    target at least 0.5             yes
output_buffer: tank load, fF                    19.3                     target at most 40               yes
==============================================  =======================  ==============================  =======

slow_bcs
~~~~~~~~

The slow corner with low passives. The oscillator misses tuning_low, and the activity path of the
discriminator sets at almost the same skew as the pump.

==============================================  ===============  ==============================  =======
figure                                          value            limit or target                 met
==============================================  ===============  ==============================  =======
vco: lowest frequency, GHz                      3.131            at most 3.12 (tuning_low)       no
vco: highest frequency, GHz                     3.693            at least 3.28 (tuning_high)     yes
vco: least band overlap, % of a step            134.8            at least 30 (band_overlap)      yes
vco: vctrl margin after drift, mV               27               at least 0 (band_drift)         yes
vco: least band reach, steps                    2.43             target at least 2.0             yes
vco: K_VCO in the locking band, MHz/V           113.7            target 130 ±20 %                yes
vco: collector voltage while conducting, V      1.399            kit limit 1.4 (BVCEO)           yes
discriminator: dead zone, ps                    66.3 / 73.0      40 to 130 (dead_zone)           yes
discriminator: loss-of-lock margin, ps          9.1 / 10.5       target 10 to 15                 no
discriminator: activity margin, ps              1.9 / 0.5        target 5 to 10                  no
discriminator: missed loss-of-lock flags        0                0 (loss_of_lock_catch)          yes
sspd: held slope, mV/ps                         7.30             target 10                       no
sspd: gain, µA/rad                              1.35             target 1.75                     no
sspd: lock point after the buffer crossing, ps  33.1             replica covers 19 to 35         yes
sspd: correct-sign range, ps                    −158.1 to 154.4  wider than the dead zone        yes
divider: bench                                  not run          runs                            not run
pfd: pump current at vdd/2, µA                  96.9 / 97.2      target 100                      yes
pfd: loss-of-lock flop set, cleared             1, 1             1, 1                            yes
ref_buffer: bench                               not run          runs                            not run
bias: vmid, V                                   0.570            vdd/2                           yes
bias: output current, µA                        67.8 to 68.1     35 to 75, the ref_buffer sweep  yes
bias: start-up after the supply ramp, µs        1.07             within the 3 µs wait            yes
output_buffer: swing, differential peak, V      0.785            target at least 0.5             yes
output_buffer: tank load, fF                    17.7             target at most 40               yes
==============================================  ===============  ==============================  =======

fast_wcs
~~~~~~~~

The fast corner with high passives. The vco bench could not count band 0 at vctrl 0.30 V, so its
lowest frequency is bounded by band 1 at the same vctrl, 2.782 GHz.

==============================================  =========================  ==============================  ==========
figure                                          value                      limit or target                 met
==============================================  =========================  ==============================  ==========
vco: lowest frequency, GHz                      not measured, below 2.782  at most 3.12 (tuning_low)       yes
vco: highest frequency, GHz                     3.319                      at least 3.28 (tuning_high)     yes
vco: least band overlap, % of a step            128.2                      at least 30 (band_overlap)      yes
vco: vctrl margin after drift, mV               280                        at least 0 (band_drift)         yes
vco: least band reach, steps (bands 1 to 15)    2.36                       target at least 2.0             yes
vco: K_VCO in the locking band, MHz/V           135.1                      target 130 ±20 %                yes
vco: collector voltage while conducting, V      1.475                      kit limit 1.4 (BVCEO)           no
discriminator: dead zone, ps                    98.3 / 102.0               40 to 130 (dead_zone)           yes
discriminator: loss-of-lock margin, ps          13.9 / 14.5                target 10 to 15                 yes
discriminator: activity margin, ps              11.7 / 10.8                target 5 to 10                  no, wider
discriminator: missed loss-of-lock flags        0                          0 (loss_of_lock_catch)          yes
sspd: held slope, mV/ps                         11.8                       target 10                       no, higher
sspd: gain, µA/rad                              2.10                       target 1.75                     no, higher
sspd: lock point after the buffer crossing, ps  21.2                       replica covers 19 to 35         yes
sspd: correct-sign range, ps                    −156.5 to 156.0            wider than the dead zone        yes
divider: bench                                  not run                    runs                            not run
pfd: pump current at vdd/2, µA                  105.7 / 103.3              target 100                      yes
pfd: loss-of-lock flop set, cleared             1, 1                       1, 1                            yes
ref_buffer: bench                               not run                    runs                            not run
bias: vmid, V                                   0.630                      vdd/2                           yes
bias: output current, µA                        36.9 to 37.2               35 to 75, the ref_buffer sweep  yes
bias: start-up after the supply ramp, µs        0.72                       within the 3 µs wait            yes
output_buffer: swing, differential peak, V      0.706                      target at least 0.5             yes
output_buffer: tank load, fF                    17.5                       target at most 40               yes
==============================================  =========================  ==============================  ==========

Loop gain
---------

The loop gain is (slope/ω)·G_m·(T_p/T_ref)·R·K_VCO, and the sspd bench's gain in µA/rad holds the
first three factors. We hold each crossing's gain against the plan's 1.75 µA/rad, 10 kΩ and 130 MHz/V,
with the filter resistor scaled by its rppd corner (0.90 at bcs, 1.10 at wcs) and K_VCO taken in the
locking band of the vco bench. This is an estimate from block figures. The bandwidth row needs the loop
model, which is not built.

.. list-table::
   :header-rows: 1

   * - crossing
     - sspd gain, µA/rad
     - filter resistor
     - K_VCO, MHz/V
     - loop gain against the plan
   * - slow_cold
     - 1.52
     - 1.10
     - 151.7
     - ×1.11
   * - fast_hot
     - 1.45
     - 0.90
     - 122.7
     - ×0.70
   * - slow_bcs
     - 1.35
     - 0.90
     - 113.7
     - ×0.61
   * - fast_wcs
     - 2.10
     - 1.10
     - 135.1
     - ×1.37

The plan keeps the bandwidth within 2 to 5 MHz for a loop-gain spread of ×0.70 to ×1.50. slow_bcs lies
below that window and fast_hot sits on its lower edge. The held slope moves from 7.3 to 11.8 mV/ps over
the crossings, which the plan's capacitor ratio does not predict.

Failures
--------

Each item is a figure outside its row or target, or a bench that could not say, with its cause where
the runs show it.

- **tuning_low at slow_bcs** (3.131 GHz against at most 3.12). The bottom of band 0 is highest where
  the passives are low and the junction is hot. The sign-off's fast corner, cold, reads 3.071 GHz (CI
  run of 2026-12-22) and fast_hot reads 3.106 GHz. Slow transistors add 25 MHz more, which we take to
  be the MOS varactor's higher threshold leaving less capacitance at vctrl 0.30 V. The highest
  frequency over the sign-off corners and the crossings is never below 3.317 GHz (slow corner), so
  the bands sit about 0.35 % too high here and have 1.1 % to spare at the top. Moving every band down
  by 0.5 % would meet both ends with 5 and 20 MHz of margin, and a wider bank gives more room. The row
  stays missed until the oscillator is changed.
- **vco bench at fast_wcs**. Each 5 ns run counts 6 periods from the first rising crossing after
  2.5 ns, which needs at least about 2.8 GHz, and the 150 ns settling run counts 30 periods in its last
  10 ns, which needs about 3.1 GHz. Band 0 at vctrl 0.30 V runs below band 1's 2.782 GHz here, and band
  8 at vdd/2 runs at 3.021 GHz, so both measures failed. The bench printed 0 for f_low_ghz and
  settled_ghz, no settle_error_ppm (an ngspice error, which voids the run for signoff), and wrong band 0
  figures of K_VCO and reach. Band 1 at 0.30 V bounds the lowest frequency, so tuning_low is met. The
  settling window is also close at slow_cold (band 8 at 3.041 GHz). The bench needs longer windows or
  fewer counted periods.
- **sspd bench at slow_cold**. The operating point failed (gmin and source stepping, trouble at node
  vmid) and the run printed no figure. The same deck run by hand with ``.options rshunt=1e12`` (1 TΩ
  from every node to ground, which the vco bench sets for the same reason) converged, and its figures
  are marked (shunt) in the table. The shunt only helps the operating point, so this is a failure of
  the bench, not of the block, and the sspd bench needs the same option. Precharge of an empty filter
  took 318 ns there, against 79 to 132 ns at the other crossings.
- **Activity margin at slow_bcs and fast_hot** (0.5 to 5.6 ps against 5 to 10). The margin follows the
  passives, 8 to 12 ps at wcs and 0.5 to 5.6 ps at bcs, and slow gates with low passives take it nearly
  to zero. The activity flop must set only where the pump moves real charge, or a helper parked at its
  dead-zone edge keeps it set every cycle and the hand-over never comes. This needs a longer activity
  path at bcs, or a margin that does not depend on the RC.
- **Dead zone at slow_cold** (115.8 and 122.3 ps). The row holds, but the design target of 50 to
  110 ps does not. The cold junction adds 22 to 28 ps against the slow corner, which has the same
  transistors, supply and passives. The loop bench reads a PFD error of about −35 ps in lock at the
  typical and slow corners. If that error adds to the dead zone on one side, the helper can park up to
  157 ps from the sampler's lock point, at the edge of the correct-sign range (about ±156 ps at every
  crossing that ran).
- **Collector voltage at fast_hot and fast_wcs** (1.443 and 1.475 V while conducting, against BVCEO
  1.4 V). The tank amplitude is largest with fast transistors (up to 0.58 V a side). The design
  review's F8 asks for an amplitude regulation on the feed to serve this limit.
- **Bias current at slow_cold** (33 µA). The constant-gm bias spreads from 33 to 73 µA over the
  crossings. The ref_buffer bench covers 35 to 75 µA and was not run here, so the edge and the replica
  at slow_cold are not shown.
- **Loss-of-lock margin at slow_bcs** (9.1 ps against 10 to 15), just short, on the same cause as the
  activity margin.

Some figures have no limit but are worth a note. The worst leak into vctrl is 42.2 pA at fast_hot
(discriminator bench), where the design notes record 23.6 pA at the fast corner. The disabled
output_buffer draws 23 µA at fast_hot and 2.5 to 3.1 µA at the other crossings. The pump's charge
beyond I·Δt is 47 % at slow_cold and 39 % at slow_bcs (pfd bench), as at the slow corner.
