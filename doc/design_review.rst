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
     - ``pfd_residual_ps`` of the loop and ten_cycles benches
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
