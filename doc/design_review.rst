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
       band search makes four binary decisions and then takes the nearer of two neighbours.
     - band search testbench (``tests/rtl``); logic bench cases cold start and a search started from
       every divider state (``logic_bench`` row)
   * - R5
     - Just outside the dead zone the discriminator output is narrower than a flop needs, so it moves
       charge and leaves lol_flop clear.
     - misses loss_of_lock_catch
     - lol_flop is set from a second delay-and-AND with 10 to 15 ps less delay.
     - ``lol_missed`` of the discriminator bench
   * - R6
     - A stopped divided clock hangs the sequencer, and counter flops stay unknown.
     - misses logic_bench
     - Count time-outs, an asynchronous reset in the divided-clock domain released through its own
       synchroniser, and a reference watchdog clocked by the divided clock. The watchdog trips in the
       logic bench's models only. On transistors the divided clock stops with the reference, so the
       watchdog never counts to its trip.
     - logic bench cases with the divided clock stopped in search and in lock; the reference
       watchdog's testbench (``tests/rtl``); ``logic_reset`` (Icarus)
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
     - The settling and ten_cycles runs stand at every corner. The loop bench's release error and run
       length are chosen from the linear loop model so that the slow pole's drift over the lock window is
       at most half the lock meter's bound (see F1 and F3).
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
       the pump. lol_flop only reports loss of lock. The 500-cycle band step reads the activity
       flop too.
     - RTL testbench case "a loss-of-lock output alone leaves the SSPD on"; ``lol_missed`` of the
       discriminator bench; the real-number discriminator model with both thresholds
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
     - logic bench case with a search started from every divider state; the planted logic fault
       ``band_count_start_state_dropped`` must fail ``logic_bench``

Review of the first loop
------------------------

A second review read the first loop's netlists and waveforms and measured the blocks with decks of its
own. Its findings F1 to F9 follow, each with the fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - ``locked`` passed a loop that never locked: one that stays at its +60 ps release error and drifts
       5 to 14 ppm, or one still on the slow pole's tail.
     - serious
     - Locked also needs the phase to have moved at least half the release error towards the SSPD's
       zero, the final error within a stated bound of the zero that the bench's own SSPD run measures at
       that corner, and a fitted drift under 3 ppm over the lock window.
     - ``tests/test_lockmeter.py`` (a dead loop at 10 ppm and a steady +140 ps read unlocked);
       ``lock_typical`` and ``lock_corners``. With the oscillator's start-up kick cancelled, the slow
       corner locks under the stricter meter, and typical and fast end 0.6 and 2.6 ps from the zero but
       drift +7.0 and +4.1 ppm on the filter's slow tail after the runs that the linear loop planned
       (loop bench, schematic, signoff sim, 2026-12-23); on the pending list. In the CI run on a clean
       clone started at 06:49 on 2026-12-24, with the 20 ps release, slow and fast lock and typical
       drifts +3.49 ppm against 3 (loop bench, schematic). With the filter's R at 11.4 kΩ (CI run on a
       clean clone of 7bbdff9 started at 16:28 on 2026-12-24) typical and slow lock (+1.08 and
       −0.25 ppm) and fast drifts +3.75 ppm after a closed run started 44 ppm off; lock_corners is on
       the pending list
   * - F2
     - Settling failed at every corner. The activity flop set on runts that move no charge while the
       filter's resistor held the phase at the dead-zone edge, and idle leakage into vctrl (up to 630 pA
       at slow) kept it there.
     - serious
     - An activity path of its own sets the flop 5.3 to 9.8 ps past the edge where the pump moves charge.
       fll_pump steers its off current into a node held at vctrl, and the filter is precharged through
       one NMOS switch on C1, so the worst leak is 23.6 pA. The sequencer adds an SSPD-alone release
       step after 500 active helper cycles.
     - own rows ``activity_margin``, ``activity_early``, ``vco_period_caught`` and ``idle_leak``
       (discriminator bench); logic bench cases with a parked helper and a steady leak; the ``settling``
       row, met at typical (the SSPD enabled 0.37 µs after release, locked on the right point;
       signoff sim, schematic, 2026-12-23) and not run at slow and fast, because one run costs about
       8,000 CPU s (see F3)
   * - F3
     - CI took 110 of its 120 minutes, and the next whole run was stopped by the limit.
     - serious
     - Block benches that no row reads left ``signoff run`` for ``make blocks``. The loop benches tune
       from one oscillator table with at most one trim, run their preparation in parallel, preset the
       slow nodes by ``.ic`` from their own quiet run, and choose the closed run's length from the linear
       model. The loss-of-lock sweep runs once a corner. signoff starts the runs in the order of the
       locked rows, so the long benches start after the vco, model and discriminator runs. The
       settling run leaves out the replica sampler buffer and the output buffer, which drive nothing
       there. Not met: the whole run needs about 55,000 CPU s (the whole loop costs 4.8 to 8 CPU s a
       simulated ns, the settling run 2.8 to 3.5), more than 8 cores give in 120 minutes. The settling
       run alone needs about 3 µs before the lock meter is met (real-number model, started one VCO
       period off), and its run at typical took 7,961 CPU s, more than CI's limit for the whole run;
       see "CI time" in the design notes.
     - ``cpu_s`` of every bench and the run time in the README; ``ci_time`` on the pending list
   * - F4
     - The sampled slope followed the tank amplitude (11.4, 8.7 and 13.0 mV/ps), so the bandwidth was
       about 4.0, 2.6 and 5.4 MHz and fast missed 5 MHz.
     - serious
     - The sampler_buffer limits in its first stage and slews into a MIM load in its second. The held
       slope is 9.64, 8.65 and 9.87 mV/ps.
     - ``bandwidth`` and ``peaking`` from the model bench at every corner
   * - F5
     - The PFD zero sat 35 ps from the sampler's lock point because of the sampling instant.
     - margin
     - The ref_buffer locks its replica edge to a replica of the sampling switch. The alignment bench
       reads −10.0, −7.8 and −6.9 ps with the sampler on its zero.
     - own row ``pfd_residual`` on the whole loop after settling (``loop.pfd_residual_ps``): −12.2,
       +0.2 and −8.5 ps at typical, slow and fast (loop bench, schematic, signoff sim, 2026-12-23)
   * - F6
     - fll_pump moved charge stored on its switch nodes (1 fC/ps up, a 26 fC step down).
     - margin
     - The off current is steered into a node held at vctrl. The charge 10 ps past each edge is still 3.8
       to 6.0 times I·Δt, because the discriminator's output is 30 to 60 ps wide just past its edge.
     - own row ``pump_charge`` (±30 %), unmet and on the pending list after three recorded attempts
   * - F7
     - The dead zone moved over 10 ps with 6 to 8 fF on the discriminator's gate nodes.
     - margin
     - Estimated wire loads on every inner net of the delay paths; the complement chain re-centred with
       them.
     - ``dead_zone`` rows with the wire loads; the planted fault ``discriminator_main_delay_cap_dropped``
   * - F8
     - The collector peaked at 1.83 V at fast, above BVCEO, and vctrl carried 37 to 46 mV at 6.4 GHz.
     - margin
     - 2 pF of MIM on vctrl inside the core (18, 11 and 28 mV left). The vco bench prints the collector
       voltage while conducting and Vcb against the kit's limits. Amplitude regulation on the feed was
       tried three times (best 1.367 V at fast, with the slow corner's top at 3.273 GHz) and is not in
       the product.
     - own rows ``collector_stress`` (unmet at typical and fast, pending) and ``collector_base``
   * - F9
     - Stand-in loads and an ideal bias in the vco bench, a bisection that never probed 0 to 64 ps, a sign
       check with no minimum step, figures without their run, unused behavioural files, a Makefile loop
       that passed with no configuration and an apt step that skipped silently.
     - minor
     - The vco bench carries the real loads and bias; the discriminator scans from 0 ps before it
       bisects; ``sign_ok`` needs half the move that the SSPD's measured gain predicts; every figure
       names its run; the behavioural files are gone; both the Makefile and ``.ci/run`` fail loudly.
     - vco and discriminator benches; ``tests/test_ten_cycles.py``; the README's table

Review of the changes made while building
-----------------------------------------

Several changes were made to the plan while the blocks and the logic were built: the SSPD-alone release
step, the bias wait on the divided clock, the early cal_fail, the frequency monitor after lock, the
reference watchdog, the activity path, the steered pump, the limiting sampler_buffer, the replica
alignment of the ref_buffer and the vctrl capacitor in the core. A reviewer who had no part in them read
the specification, the plan, the schematics' notes, the logic and the model, and worked the cases by
hand and with numpy and the project's own linear model. No circuit simulation was run for the review.
The reviewer found the release step, the bias wait, the early cal_fail, the monitor, out_enable, the
watchdog's trip, the activity and loss-of-lock thresholds at the nominal corners, the steered pump, the
precharge switch, the sampler_buffer and the ref_buffer replica sound, with the reasons kept in the
review's notes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The 2 pF on vctrl inside the core and the filter's own 1.5 pF made C2 about 4.0 pF (typical) and
       4.3 pF (slow), so the filter pole sat at 3.5 to 4.2 MHz beside the bandwidth. Peaking at slow read
       1.38 dB at the lock point and about 1.58 dB at the band's steeper K_VCO.
     - misses peaking
     - The filter's own C2 is removed. C2 is the core's MIM with the varactors and the wire, about
       2.5 pF, and the pole moves near 6.5 MHz.
     - ``peaking`` and ``bandwidth`` rows (model bench, filter measured with every block on vctrl)
   * - V2
     - The collector peaks at 1.65, 1.48 and 1.84 V against the model card's vce_max of 1.6 V and BVCEO
       of 1.4 V, and bands above the locking one swing further during the search.
     - kit limit
     - Not built. Three recorded attempts of feed regulation (design notes) reach 1.367 V at fast at
       best, and cost the slow corner's top frequency. The review's other way, npn13G2v with its higher
       limit, is not tried.
     - own rows ``collector_stress`` and ``collector_base``
   * - V3
     - The helper's pump stays enabled in lock. A stopped reference leaves dn high, and fll_pump sinks
       100 µA for the 280 to 340 ns the watchdog takes, so C1 loses about 166 mV at typical.
     - fault end state
     - The sequencer's helper_pump pin, high in ACQUIRE only, gates fll_enable after the hand-over. Any
       activity or loss of lock in lock returns to ACQUIRE, and the pump is back within two cycles.
       The watchdog that turns both pumps off trips in the logic bench's models only. On transistors
       the divided clock stops with the reference, so it never counts to its trip.
     - logic bench case ``reference_lost_in_lock`` (stopped low and high: lost after 326 and 331 ns, C1
       moves 0.000 mV, relock 4.34 µs after the reference returns; 185 mV with the old gating); sequencer
       and pll_control testbenches
   * - V4
     - The release step makes each failed band cost 756 cycles instead of 532, so two band steps take
       about 24 µs against the 20 µs lock time.
     - margin
     - The release runs only in the band found or forced, and after a loss of lock, so a stepped band
       costs 532 cycles. One step locks in 16.34 µs. Two steps take 20.73 µs in a model case that was not
       kept, so lock within 20 µs holds for one band step and stays open for two.
     - logic bench case ``band_step`` (one step, 16.34 µs); sequencer testbench; two steps on the pending
       list
   * - V5
     - The loss-of-lock and activity thresholds are checked at the nominal corners only. If their paths
       mismatch independently, the 12 to 14 ps spacing may close on 0.5 to 6 % of dies (estimate from the
       dead zone's spread over 10 seeds).
     - margin (estimate)
     - No circuit change yet. On the ten fixed seeds at typical no spacing closes, but the activity
       margin of seed 3 with the feedback leading is 0.34 to 0.39 ps, and the least loss-of-lock margin
       is 3.28 ps (seed 8). A normal fit gives about 2.7 % of dies with a closed spacing (make
       thresholds, schematic, 2026-12-23). Mismatch at slow and fast is not run.
     - ``make thresholds`` (outside CI) and doc/thresholds.rst; open, on the pending list
   * - V6
     - At the slow corner the model bench's oscillator table gives 1.90 to 2.03 band steps of reach, and
       3.2 GHz falls exactly between bands 12 and 13, so a band found hot has about 12 mV left when cold.
     - margin
     - None yet. The vco bench reads the least reach as 2.11 steps at slow on its own sweep, and the
       band_drift margin as 157 mV on the current oscillator. The decision-boundary case is not run.
     - own rows ``band_reach`` and ``band_drift``; the boundary case is on the pending list

Review of verification cost and of the revision
-----------------------------------------------

A third review measured what the benches cost on this machine (G1 to G3). A reviewer who had no part in
the revision then worked its cases in a linear model and a cycle-level model of the loop, one step a
reference cycle, with the helper's dead zone and the activity flop (H1 to H5). The lengths and budgets
that came out of both are in the plan's Verification section.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The plan's CPU budget was 4 to 8 times short. One settling run at typical took 7,961 CPU s and a
       whole CI run would need about 55,000 CPU s on 8 cores, so no whole run could end in 120 minutes.
     - blocks every landing
     - Every long run has a fixed simulated length set by count in its bench (``LOOP_CYCLES``,
       ``SETTLE_CYCLES``, the ten cycles of ten_cycles) and a CPU budget with its tuning and pre-roll.
       The settling run steps at 15 ps, since it simulates no varactor, and the step is checked against
       the lock figures (``make settling-step``). The loop bench runs its kick and open runs beside the
       block measurements.
     - ``cpu_s`` of every long bench and the README's run table; the whole CI run's wall time;
       ``ci_time`` on the pending list while a budget is missed
   * - G2
     - The helper hands the SSPD 190 to 650 ppm, which the 0.2 MHz zero removes only over microseconds,
       so the settling run needs about 3 µs.
     - misses settling in any short run
     - The settling run's length follows the design as it is (H2). A faster hand-over is a design change
       that must be proven in the models first.
     - ``settling`` at every corner; the settling bench prints ``handover_error_ppm`` and
       ``sspd_enabled_us``
   * - G3
     - The whole loop started about 200 ppm off, so the loop run carried a frequency step beside its
       phase error and still drifted at its end.
     - misses lock_typical and lock_corners
     - The loop bench trims vctrl and C1 by the frequency that its open runs measure until the open loop
       is within 10 ppm of 3.2 GHz (at most three open runs), so the closed run carries the phase error
       alone. The kick's fit takes each varactor node to where the swing holds it, and the probe run's
       twin gives the loop's own gain that takes vctrl to C1; at slow the closed run had started
       −148 ppm from the open runs' estimate without them.
     - ``lock_typical`` and ``lock_corners``; the loop bench prints ``open_error_ppm`` and
       ``release_offset_ppm`` (+1.8, −53.0 and +44.3 ppm at typical, slow and fast, loop bench,
       schematic, CI run on a clean clone of 7bbdff9 started at 16:28 on 2026-12-24, so slow and fast
       still start with a frequency step; at fast it keeps the loop from the meter)
   * - H1
     - The settling table used the unity-gain frequency, and the loop run cannot settle a 60 ps release
       in 0.50 µs (3.8 to 4.8 ppm of drift at its end in the linear model).
     - misses lock_typical and lock_corners
     - The loop run releases 20 ps from the SSPD's zero at its first sample, with the preset of G3, and
       runs 70 reference cycles (0.70 µs) after release.
     - ``lock_typical`` and ``lock_corners``; the loop bench prints ``release_step_ps`` and ``run_us``
   * - H2
     - From one VCO period and 500 ppm off, no zero or helper current settles the run in 1.6 µs; the
       meter is first met 2.2 to 3.2 µs after release in the cycle-level model.
     - misses settling
     - The settling run is 340 reference cycles (3.40 µs) after release, paid for by the 15 ps step and
       by leaving out the replica sampler_buffer and the output_buffer, which drive nothing there.
     - ``settling`` at every corner; ``make settling-step``
   * - H3
     - The budgets were short of the measured costs (the loop's open runs, the settling run at 2.8 CPU s
       a ns, ten_cycles' own open run, and the fault reruns of a model row at every corner).
     - blocks every landing
     - Each budget is the measured cost a simulated ns times the length, plus the measured preparation,
       and every long bench prints its own ``cpu_s``.
     - ``cpu_s`` of every long bench; the README's run table
   * - H4
     - A 60 ps release sets lol_flop and the activity flop at the 70 ps dead-zone corner, so the loop run
       tests a re-acquisition.
     - lock_corners tests a mode change
     - A 20 ps release, and the loop bench stops with an error if the PFD error at release (the release
       error plus the open loop's residual) reaches that corner's measured loss-of-lock threshold on its
       side.
     - ``release_error`` in ``bench/pllrun.py`` and its tests in ``tests/test_pllrun.py``; the loop
       bench prints ``release_pfd_ps`` and ``lol_threshold_ps``
   * - H5
     - A 0.5 MHz zero breaks peaking, and a 20 MHz pole leaves no room for the F8 capacitor on vctrl.
     - misses peaking
     - R is 15 % larger (11.4 kΩ at typical), so the zero is at 0.17 MHz with C1 at 80 pF, and vctrl
       keeps 2.47 pF at typical (model bench, schematic), within the fix's bound of 2.5 pF. The model
       bench reads 0.63 and 1.00 dB of peaking at typical and slow (signoff sim, schematic, 2026-12-24).
       The larger R speeds the tail after the loop run's phase step, which had set lock_typical; a
       larger C1 would slow the settling run's pull-in (design notes).
     - ``peaking`` and ``bandwidth`` at every corner (model bench)

Review of the loop against its blocks
-------------------------------------

A fourth review read the loop runs against step tests of each block at every corner (J1 to J3). Its
findings on the jitter method, the spur bench and CI time (J4 to J6) come with the noise bench and the
drawn sspd, and stand on the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - J1
     - A fit of the whole loop put half of the oscillator's control behind a 21 ns lag, but step tests of
       each block showed at most about 15 % lagging, so the fit's other terms were as suspect as its lag.
     - misses model_agreement
     - The loop bench reads each block inside its own closed run (ammeters on each pump, C1 and vctrl a
       cycle) and fits its own step response. The detector's zero at the tank was the largest term. The
       models now take K_VCO, its lag and the tank-to-buffer delay from a vctrl step of the oscillator
       with its real loads, and settle on the SSPD's zero referred to the real tank. The agreement reads
       11.8, 13.9 and 13.9 % at typical, slow and fast (linear loop 2.9, 3.9 and 7.5 %), and the loop
       bench's own fit reads 3.15, 4.43 and 3.75 MHz against the model's 3.17, 4.18 and 4.10 MHz (loop
       bench, schematic, 2026-12-25).
     - ``model_agreement`` at every corner; the loop bench prints ``loop_bw_mhz``, ``loop_peaking_db``
       and the ``id_*`` figures of each block; the model bench prints the oscillator step
   * - J2
     - The fast and slow closed runs started +44 and −53 ppm from the open runs' estimate, because the
       varactor gates' bias charged for about 50 ns after the oscillator started.
     - misses lock_corners
     - Gate resistors of 4 kΩ and a 5 kΩ ladder settle the gates in about 5 ns, and a 220 ns start run of
       the oscillator with its loads corrects the open runs' estimate over the free cycles. The closed runs
       start −2.5, −8.2 and −4.7 ppm from the estimate at typical, slow and fast, and every corner locks
       (loop bench, schematic, 2026-12-25).
     - ``lock_corners``; ``release_from_estimate_ppm`` of the loop bench; ``make vco-start`` at each
       corner
   * - J3
     - The discriminator flops were cleared by the inverted reference, the edge that reads them, so behind
       the clock tree a capture could see its own clear.
     - misses loss of lock
     - Each clear rises from a flop toggled on that falling edge and falls with the reference through one
       gate kept off the clock tree. The flow removes the tree's buffers in front of that gate, and the
       SDC bounds the clear's round trip.
     - the logic bench's case ``clear_round_trip`` on a Yosys netlist with a 0.5 ns clock tree (round
       trips of 0 to 1 ns); the fault ``discriminator_clear_from_reference``; ``logic_slack`` from the
       flow
