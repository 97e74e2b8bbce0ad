Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases
through it by hand and with short numpy calculations, and ran no circuit simulation. A second reading of
the plan and the specification added the cases S1 to S4. Each fault below has its failing case, its
severity, the fix we made or the reason for none, and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With the SSPD pump on during acquisition, the helper and the sampler balance about 50 ps from a
       neighbouring sampler lock point, one VCO period off, so the discriminator fires every cycle.
     - blocks lock
     - The logic enables the SSPD pump after 16 silent discriminator cycles and turns it off on any
       output (``rtl/sspd_handover.sv``).
     - settling bench, started one VCO period off; RTL testbench ``tests/rtl``
   * - R2
     - At zero skew both PFD outputs are as wide as the reset path, so a plain delay-and-AND passes a
       pulse every cycle and lock is never declared.
     - blocks lock
     - Each side is gated by the other's complement before the delay-and-AND.
     - discriminator bench (no output at zero skew, dead zone on both signs)
   * - R3
     - The PFD replica missed the CML latch and the converter, and the crossing polarity, so the PFD
       zero lay 80 to 100 ps (or 156 ps more) from the sampler lock point.
     - blocks lock
     - ``pfd_reference`` passes a replica of latch, converter and retiming flop; the top level fixes
       the crossing.
     - own row ``pfd_residual`` (ten_cycles bench); the loop bench prints it too
   * - R4
     - A 32-cycle count of the divided clock is uncertain by 3 %, so the band search ends up to three
       bands off.
     - blocks lock
     - The divider brings out its four stage outputs and a clock gate, for 512 counts a window. The
       band search itself is not built yet.
     - not built yet (band search in the logic, model cases)
   * - R5
     - Just outside the dead zone the discriminator output is narrower than a flop needs, so it moves
       charge and leaves lol_flop clear.
     - misses loss_of_lock_catch
     - lol_flop is set from a second delay-and-AND with 10 to 15 ps less delay.
     - ``lol_missed`` of the discriminator bench
   * - R6
     - A stopped divided clock hangs the sequencer, and counter flops stay unknown.
     - misses logic_bench
     - Count time-outs and an asynchronous reset in the divided-clock domain.
     - not built yet (sequencer)
   * - R7
     - The sampled slope follows T/(R·C) of the bias, and a band-indexed pump code turns the band shift
       into a gain error of up to ×2.4 at the crossings.
     - misses bandwidth
     - The sampler_buffer tail comes from a switched-capacitor reference into a MIM load, and G_m·R is
       a ratio of rppd resistors. No band-indexed code.
     - slope printed by the vco and sspd benches; the bandwidth rows come with the model
   * - R8
     - A 1 µs whole-loop run cannot show settling, because a pole near 0.22 MHz carries a tenth of the
       step.
     - margin, CI time
     - The loop bench runs 1.2 µs after release and logs its CPU time. The settling and ten_cycles
       runs stand at every corner.
     - loop bench (``cpu_s``), settling and ten_cycles rows
   * - R9
     - The output buffer swing falls to 0.34 V at −40 °C with a PTAT bias.
     - margin
     - Sized for −40 °C (6.5 mA).
     - output_buffer swing printed by the loop bench
   * - S1
     - Between the helper's dead zone (about 80 ps) and the shorter lol_flop threshold, a hand-over
       driven by lol_flop turns the SSPD off while the pump stays silent, so nothing moves the phase and
       the loop hangs, in lock after a supply step or at cold start.
     - blocks lock
     - The hand-over reads the activity flop, set by ``up_out`` or ``dn_out`` through the same gates as
       the pump. lol_flop only reports loss of lock. The 500-cycle band step will read the activity
       flop too, as the sequencer's description in the pending list says.
     - RTL testbench case "a loss-of-lock output alone leaves the SSPD on"; ``lol_missed`` of the
       discriminator bench; the model with both thresholds is not built yet
   * - S2
     - A band chosen at one end of the junction range has no reach left for drift to the other end. The
       coil's resistance alone (Q from 13.5 at −40 °C to 7.7 at 105 °C) moves the resonance by about
       0.6 %.
     - loses lock in traffic
     - The coil model carries the metal's temperature coefficient. The vco bench keeps the band found at
       this corner's temperature, moves to the other end of the range and finds the vctrl that gives
       3.2 GHz there.
     - own row ``band_drift`` (``vco.drift_margin_mv`` at least 0 at every corner)
   * - S3
     - The PFD replica left out the sampler_buffer, whose crossing lags the tank by 30 to 80 ps, so the
       PFD zero and the sampler lock point need not nest within the dead zone.
     - blocks lock
     - A second sampler_buffer with the same load clocks the CML divider, so the replica path holds the
       same delay.
     - own row ``pfd_residual`` (ten_cycles, ±20 ps at every corner); loop bench prints it too
   * - S4
     - The divider has no clear, so a count of 16 × edges + end state is wrong unless the count starts
       in state 0. An error of up to 15 counts sends the search three bands the wrong way.
     - blocks lock
     - The count is 16 × wraps + end state − start state, the counted edge being the wrap from 15 to 0.
       The rule stands in the tspc_divider schematic and in the sequencer's description.
     - not built yet (band search in the logic and the divider model); on the pending list
