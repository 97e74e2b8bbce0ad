Design notes
============

Each note is a failure met while designing, with its cause and the fix. Figures are from schematic
simulations of the named bench unless a note says model.

Oscillator (vco_core, coil)
---------------------------

- The amplitude ran to the base-collector clamp (1.05 V a side, 7 mA) with one npn13G2 replica off the
  bases and a stiff bias. Each base now sits on its own one-emitter replica fed by a PMOS mirror, so the
  mean core current stays 19 times the feed while the core oscillates.
- Self-bias from base current through 20 to 80 kΩ of rppd squegged, and β spans 290 to 2300 over the
  corners. Dropped for the fed replica.
- A 25 µA feed into a 90-emitter core left 1 pF on each base against 25 µA, and start-up squegged. The
  feed is 105 µA into 19 emitters a side.
- The feed mirror went into triode at the slow corner with 75 µA of ibias. Widened, L 1 µm.
- The rfmode=1 varactor stopped trap runs with a 10 ps step at −40 °C. Every bench keeps a 5 ps maximum
  step.
- Varactor gate biases of 0.75 and 1.0 × vdd gave a single K_VCO peak (52 to 176 MHz/V). Moved to 0.54
  and 0.93 × vdd, which flattens K_VCO within ±12 % inside a band.
- A frequency window that included start-up skewed the tuning figures. The bench counts 25 periods from
  7 ns.

Sub-sampling path (sampler_buffer, sspd, loop_filter)
-----------------------------------------------------

- The switched-capacitor node floated to vdd at the operating point, so the buffer tail took 400 ns to
  start. A 0.5 µA bleed from ibias and a degenerated 20 µA OTA bring it to about 150 ns.
- A 100 ns pole-zero doublet in the reference loop slowed settling. The filter cap was cut to 2 pF and the
  compensation zero placed on the node pole.
- The tail mirror sat in triode (0.16 V on the tail node) and the tail was 16 % short. The gate re-bias
  was raised to 0.75 × vdd and the mirror unit widened.
- The reference OTA ran out of range at the slow corner and the reference node read 2 to 4 % low. Its
  mirror devices were widened to 20 µm.
- The pump offset moved ±0.4 µA with vctrl, from plain series switches and simple mirrors whose drains
  collapsed to the rails. Low-voltage cascode mirrors with steering cascodes replaced them.
- The PMOS switch path turned on up to 4 ns late. NMOS pass gates and stronger pull-downs fixed it.
- Switch gate charge pumped the cascode bias by 70 to 100 mV. 40 µA bias legs and 4 pF of decoupling
  hold it.
- Break-before-make in the steering left the cascode feet floating and gave ±15 µA spikes. The park side
  is now driven weakly, so it lets go last.
- A 240 kΩ degeneration resistor slowed the transconductor to 2 ns and raised its gain by 11 % through its
  own capacitance. 126 kΩ with 2:1 mirrors.
- The PMOS pair lost 15 % of G_m to body effect. Each device sits in its own well, tied to its source.
- The slope at the hold capacitors was 7.1 mV/ps, from switch RC and the capacitive split. An 8 µm
  switch, a 30 fF hold cap and no MIM load on the buffer itself raised it to about 9 mV/ps.
- The held slope read 20 % above the tracked one because some switch charge depends on the signal.
  Half-size dummies on the hold nodes bring the excess to about 15 %.
- The measurement read a false slope where a tracked crossing fell within 40 ps of the sampling edge, and
  its gain depended on the fit points. It now skips such crossings and takes cubic slopes at the zero.

Helper (pfd, discriminator, fll_pump, lol_flop)
-----------------------------------------------

- The first discriminator gave about 170 ps of dead zone, because a pulse loses about 90 ps through the
  gates of this process. A five-stage complement path now cancels that loss, so the RC alone sets the
  dead zone.
- A dead zone set by gate delays spread ×1.41 and ×0.73 over slow and fast. A 10 kΩ rppd with a small
  cmim and a squaring pair sets it now, and it spreads 70 to 94 ps.
- The bench showed 9 ps of asymmetry between the two signs, because the clear inverter loaded the
  reference clock alone. A matching inverter now loads the feedback clock.
- The down path of the pump had one stage more than the up path, 6.5 ps of asymmetry. A pass gate on the
  up path matches it.
- The activity flop missed three skews: dn_out drove the down switch directly, and the switch opened on
  runts too small to set the flop. It now goes through a NAND and an inverter like the up side.
- Pump mismatch reached 12 % from short mirrors and unequal fingers. L 2 µm and equal fingers.
- lol_flop did not clear at the slow corner: the hold PMOS was too weak and the sense pull-up fought the
  clear device. A wider hold device, and the sense pull-up is gated by clear.
- Each discriminator transient took 5 s, because the compiled device models do not limit the time step.
  The bench starts from the PFD's reset state with .ic and runs one edge a clock.

Divider chain and ref_buffer
---------------------------

- The CML divider sat at its balanced operating point and never toggled. The loop runs hold one latch
  output apart with .ic through the operating point and release it at time zero.
- The first latch did not regenerate (45 mV of swing) because its tail sat in triode. Wider pairs, a
  clock bias at 0.75 × vdd and larger loads fixed it.
- At the slow corner the ripple of the asynchronous stages reached 1.1 ns, and retiming on the MSB missed
  a 625 ps window. The terminal count is retimed on the gated clock instead.
- Retiming on the ungated clock gave an edge while the gate was shut. The flop takes the gated clock, and
  the replica carries a copy of the gate.
- The dynamic TSPC state leaked away while the gate was shut at 105 °C. Keepers hold it, and the
  retiming flops are static.
- The AC-coupled replica latch lost its state over a 5 ns hold. Its legs are now DC-coupled and
  pseudo-differential.
- The replica flop cleared through a PMOS on its output and started from 0.9 V, 20 ps early. It clears
  through the precharge node, and the real flop carries the same dummy device.
- The sampling edge took 33 to 40 ps at the slow corner from the gate resistance of 30 to 40 µm single
  fingers. Fingers of about 4 µm bring it to 23 ps.
- With a 75 µA bias and a 0.3 V input the divider failed. The tails are six times the diode and the
  loads 1.6 kΩ.

Bias and output_buffer
----------------------

- Settling after a supply ramp took 1.4 to 1.7 µs at the slow corner, with 6 pF of cascode gates charged
  through 9 kΩ. Shorter mirror and core devices bring it to 1.07 µs.
- A single-stage output buffer able to switch 6.5 mA puts about 100 fF of gate on the tank, against a
  budget of 40 fF. A small first stage takes the tank.
- Re-biasing the output pairs from the ibias pin (0.63 V) starved the tails (2.3 mA for 6.4 mA). An rppd
  divider at 0.8 × vdd re-biases them.
- The tails ran 10 to 12 % under their mirror ratio, from the drain voltage difference. Ratios trimmed.
- The disabled buffer drew 13 µA through its bias divider. An NMOS foot switch opens it.

Logic and the loop benches
--------------------------

- The hand-over held the SSPD off on ``lol`` as well as on activity. The helper then parked the phase
  error at −78 ps, inside its own 80 ps dead zone but outside the shorter lol threshold, and the SSPD
  never came back. The hand-over reads the activity flop alone, which shares the pump's threshold.
- The lock meter passed an open loop parked in the dead zone with the SSPD off. It now also requires the
  SSPD enable high over the lock window.
- Flops stayed unknown under co-simulation, because the Icarus shim sets every input to 0 before the
  flops wait on it, so a reset held low from time 0 gives no edge. The reset pulse falls after time 0.
- XSPICE models default to 1 ns of delay, which made a divide-by-2 divide by 8 in a behavioural model.
  Every delay is set.
- ngspice cut trtol to 1 for the whole circuit once the logic's XSPICE devices were in it, doubling the
  time points of the loop. ``set xtrtol=7`` keeps the analog default.
- A run of the whole loop from power-up (uic) lost the preset vctrl. ngspice sets a capacitor's initial
  voltage from its own two nodes, and a cap_cmim is a subcircuit whose inner node stays at zero, so vctrl
  shared its charge into an empty C1. The loop runs start from the operating point with vctrl held by
  .ic, which charges every capacitor.
- The frequency of the whole loop differed by about 0.2 % from the tuning deck's, in which vctrl came
  from a 100 Ω source. The varactors put an 18 mV ripple at 6.4 GHz on vctrl, and its mean charge
  settles over the first 100 ns. The tuning deck now holds vctrl through 1 MΩ with the loop filter in
  place, and the loop runs trim vctrl from open-loop runs over the whole 150 ns pre-roll.
- The operating point of the whole loop did not converge with gmin or source stepping. A 1 TΩ shunt on
  every node (rshunt) lets it converge.
- Ten cycles started in lock showed a 100 ps phase transient. The preset helper was enabled 1 ns
  before the first aligned reference edge, inside a PFD pulse of up to 10 ns left from the open
  pre-roll, and lifted vctrl by about 110 mV. The helper is now released 2 ns after the first aligned
  edge, once the PFD has reset.
- The first closed loop at typical (loop bench, schematic) did not lock. The logic enabled the helper
  at the last falling edge of the pre-roll, which fell inside that same PFD pulse, and vctrl rose by
  104 mV. The helper then held the phase at the edge of its dead zone (PFD error −77 ps), where a runt
  passed every cycle, so the hand-over never saw 16 silent cycles and the SSPD stayed off. The release
  after the first aligned edge fixes the bench. The hang itself is a case for the sequencer: a helper
  parked at its dead-zone edge with any leak on vctrl keeps the activity flop set every cycle.
- The first whole CI run lost the slow-corner loop and settling runs to the memory limit. ngspice kept
  every node of the loop, 4 to 5 GB a run over 1.2 µs, and eight runs shared 23 GB. The loop runs now
  save their probes alone, about 70 MB a run.
- The settling runs at typical and slow (fitted oscillator and dividers, started one VCO period and
  0.05 % off) did not lock. The helper pulled the phase to the edge of its dead zone (PFD error −70 and
  −78 ps) and fired a runt every cycle, so the SSPD was never enabled. This is the same hang as above,
  and it stays open until the sequencer gives the hand-over a way out. The fast run of the next whole CI
  run parked the same way, at −63 ps.

Loop benches after the first loop's review
------------------------------------------

- The typical loop run did not lock under the stricter meter: it ended 9.3 ps from the SSPD's zero but
  drifting at −27 ppm (loop bench, schematic, 2026-12-23). The oscillator's frequency is still falling
  when the 50 ns pre-roll ends. A 200 ns open run at the same preset read +131 ppm at 20 ns and −163 ppm
  at 170 ns while vctrl sat on C1, so a node other than vctrl settles over 150 to 200 ns and moves the
  oscillator by about 300 ppm, and the open-loop estimate was 150 ppm high. The node is the varactors'
  bias network. A run of vco_core and the bias block alone (typical, band 1, vctrl 0.65 V, 300 ns,
  2026-12-23) reads 3.000015 GHz at 20 ns and 2.999600 GHz at 270 ns (−138 ppm), while the mean of
  var_b_p climbs from 1.1123 to 1.1183 V. The tank's start-up kicks the AC-coupled varactor gates
  through their 1 pF couplings, and the 40 kΩ bias resistors bring them back with a time constant of
  about 50 ns. Their operating-point values are already the settled ones, so an ``.ic`` of those values
  does not help. A pre-roll of about 250 ns, a smaller bias resistance (which costs phase noise), or a
  start that presets the tank's own state were the ways left.
- The kick is now cancelled by starting each gate as far the other way. A 150 ns open run of the whole
  loop at typical (the CI run's open-loop deck of the loop bench, band 8, vctrl 0.669 V, pumps off,
  extended by hand, 2026-12-23) showed var_b 9.3 mV low and var_high 3.0 mV low 5 to 15 ns after
  start-up, each coming back with about 60 ns, while the oscillator, corrected to a fixed vctrl, fell
  from +30 to −185 ppm of 3.2 GHz between 10 and 130 ns. The kick adds to whatever a gate starts from
  and both decay through the same RC, so the loop and ten-cycle benches now run the oscillator with
  its loads for 80 ns at the loop's band and vctrl (run ``kick``, 137 CPU s at typical), extrapolate
  each node's offset back to time zero from windows of whole periods, and start the node that far the
  other way (var_b +11.0 and +12.1 mV, var_high +3.8 mV at typical). The same 150 ns run with those
  presets holds −209 to −223 ppm from 30 to 130 ns.
- At the slow corner the first ten-cycle run with these presets started var_b_n 16 mV high. Its offset
  was −1.6 mV and heading past zero, and two windows read that as a fast tail and extrapolated it back
  by a factor of ten. Three windows now must show one tail (no sign change, the two decay rates within
  a factor of 1.5), or the node is left alone.
- With the start-up presets (loop bench, schematic, signoff sim at each corner on 2026-12-23) the phase
  held within 0.7 ps over the 170 ns between release and the SSPD's enable at typical, where it used to
  drift, and the slow corner locked: 4.1 ps from the zero, drift 0.0 ppm, span 0.9 ps. Typical and
  fast still read unlocked. Their phase ends 0.6 and 2.6 ps from the zero but is still moving at +7.0
  and +4.1 ppm, because the SSPD's pull overshoots the zero (by 1.8 ps at typical) and comes back on the
  filter's slow zero. The release plan takes the run's length (0.59 and 0.51 µs) from the linear loop,
  which predicts −1.4 and +1.4 ppm there and differs from the transistors by 24 and 51 % on the step,
  so the plan is too short where the model is off. A run of the plan's longest 1.2 µs, about twice the
  CPU, is the next step.
- The ten-cycle bench with the same presets (signoff sim on 2026-12-23) holds its ten locked cycles to
  within 1.7 ps at every corner, where the slow corner's used to drift about −1.3 ps a cycle, and the
  late and early steps move the filter 108 and 115 %, 74 and 128 %, and 80 and 88 % of the expected
  move at typical, slow and fast, so sign_ok reads 1 at every corner (it read 49 % at slow in the CI
  run).
- The settling run at typical (settling bench, schematic, signoff sim on 2026-12-23) locked on the right
  point from one VCO period and 500 ppm off. The helper went quiet and the SSPD was enabled 0.37 µs
  after release, and the loop ended 5.3 ps from the zero with a drift of −0.3 ppm and a span of
  0.25 ps, settled from 2.09 µs. The first loop's park at the dead-zone edge did not come back. The run
  took 7,961 CPU s, 6,988 of them in its 3.05 µs closed run (2.3 CPU s a simulated ns on a lightly
  loaded machine), so slow and fast were not run.
- At the fast corner the first open run of the whole loop read −4316 ppm, because the oscillator
  measurement's vctrl for 3.2 GHz was 0.11 V low and its K_VCO about 15 % below the loop's (127 against
  148 MHz/V), and the one trim it allowed overshot to
  +718 ppm, so the loop bench stopped (CI run, 2026-12-23). A trim that leaves more than 300 ppm is now
  followed by a second on the gain between the two runs.
- A frequency error at the SSPD's enable loads the slow pole far more than a phase step: in the linear
  model 100 ppm leaves about 6 ppm of drift 0.8 µs later. The release plan therefore needs the
  frequency within 25 ppm, and picks the step's sign that cancels the error's slow part.
- ten_cycles' open run lost its operating point (ref_in went to NaN) once kit inverters on ref_in drove
  the flop clears. The clears follow the reference source now.
- Per-run CPU taken as the difference of the process's child CPU counted the runs of other threads once
  the preparation ran in parallel. Each run reads its own process's CPU.
- The behavioural oscillator saves little in the settling run. A time point costs about 23 ms there
  against 26 ms in the whole loop, because the transistor blocks' error control, not the maximum step,
  sets the step. A 20 ps maximum step saved 20 % and moved the sampled error by 2.5 ps, close to the
  meter's 3 ps, so the step stays at 10 ps. The settling run costs about 3.5 CPU s a simulated ns, about
  10,600 s for its 3 µs.

Helper after the first loop's review
------------------------------------

- The old pump stored charge on its off switches: the source node sat near vdd and dumped its charge into
  vctrl at turn-on. Each 100 µA source and sink is now steered into ``vbuf``, which a unity-gain buffer
  holds at vctrl.
- A PMOS drain on vctrl leaked about 13 pA per µm of width into its n-well at 105 °C (8 µm gave 105 pA,
  the old 16 µm precharge switches 120 to 320 pA). The pump's PMOS switches sit in a well on ``vbuf``,
  and the filter is precharged through one NMOS switch on C1 alone. The worst leak into vctrl is now
  23.6 pA (fast corner, vctrl at vdd − 0.3 V, discriminator bench).
- In the kit's models a device of more than about 16 µm a finger reads wrongly (a 32 µm single-finger
  PMOS needed 0.62 V where 0.50 V was expected), which gave the buffer 5 to 12 mV of offset. Fingers
  stay at 10 µm or less.
- The first two-stage buffer had 26 to 46° of phase margin and rang for 10 ns after a pulse. A 6 kΩ rppd
  in series with the Miller capacitor brings it to about 80°.
- The steering switches conduct only below about 0.3 V of gate (PMOS) and above 0.8 V (NMOS), so with
  symmetric complementary drive both were off together, and the source node charged up and dumped a
  step. Each steering switch is now driven by a skewed inverter from its main switch's gate.
- A make-before-break drive, the main switch's drive OR-ed with its delayed copy, added a charge of I
  times the delay. It was dropped.
- 1 fF of wire on each net doubled the delay of the five-stage complement chain (90 to 180 ps) and
  moved the dead zone. The chain is now three stages of 1 µm / 0.75 µm, re-centred with the wire loads.
- Current from the RC nodes slowed the gate's falling edge in proportion to the pulse width. The RC
  loads now have a driver of their own.
- With lighter gates the activity margin drifted from 3 ps at fast to 14 ps at slow. The activity path
  uses the main path's cells, and its margin now spreads 5.3 to 9.8 ps.
- The discriminator's output appears 30 to 60 ps wide just past its edge and grows 2 to 5 ps per ps of
  skew before it settles to 1:1, because gate edges in this process take 30 to 40 ps. The charge beyond
  each edge is therefore 3.8 to 6.0 times I·Δt at 10 ps. Larger gates with a separate RC driver, a
  three-inverter output buffer and a NOR in place of the AND did not bring it within ±30 %; it stays
  on the pending list.
- At the slow corner the down side's steering inverter adds about 18 ps of dead width, so the pump alone
  gives 49 % more charge than I·Δt there (PFD bench). Not fixed.
- A run that stopped 0.7 ns after the later clock edge cut the slow corner's down pulse, and the dead
  zone read 999. The bench now runs 1 ns past it, and its sweep stops only once all three thresholds are
  bracketed.

Oscillator and sampler buffer after the first loop's review
------------------------------------------------------------

- The held slope followed the tank amplitude (11.4, 8.7 and 13.0 mV/ps at typical, slow and fast), so
  the loop gain did too. The sampler_buffer now limits in its first stage and slews a fixed current into
  a 37 fF MIM load in its second, and the held slope reads 9.64, 8.65 and 9.87 mV/ps (sspd bench on the
  real sampler_buffer, 2026-12-22).
- The switched-capacitor reference of the new buffer needs about 300 ns to settle from its operating
  point, longer than the old 150 ns pre-roll of the loop runs. Every loop run now starts from the slow
  nodes preset by ``.ic`` from a quiet run of the same bench.
- vctrl carried 37 to 46 mV at 6.4 GHz from the varactors. A 2 pF MIM on vctrl inside the core brings it
  to 18, 11 and 28 mV (vco bench).
- With the MIM load on the buffer the varactors' reach fell short at the slow corner. They are 60 µm
  now, and each band reaches 2.37, 2.11 and 2.70 band steps with vctrl.
- The vco bench ran on stand-in loads and an ideal bias, so its K_VCO missed the loop's. It now carries
  both sampler_buffers, the CML divider and the output_buffer on the bias block, and takes 12 to 15 CPU
  minutes a corner.
- The collector peaks at 1.65, 1.48 and 1.84 V (conducting 1.43, 1.34 and 1.54 V) against BVCEO of
  1.4 V. Amplitude regulation is not built, so the row stays on the pending list.
- An SSPD measurement whose bench levels did not step vctrl and the tank as scheduled read a slope from
  the wrong points. It now fails when the levels are not where the schedule puts them.
- Each sample leaves about 16 % of its charge on the sampler's AC-coupled track node (200 fF, 50 kΩ), so
  the first fine point after a large coarse step read half its settled value, and at the slow corner the
  fitted slope took the wrong sign (model bench). The fine sweep samples each point twice and fits the
  second.
- At the fast corner the sampling instants fell 14 ps from where the pre-roll put them, and the fine
  sweep missed the zero. It now aims by the coarse sweep's measured errors.
- Sweeps that stopped half a step past a whole number of steps ended in "Timestep too small". They stop
  on a whole number of steps.

- Feed regulation alone cannot hold the collector under BVCEO at the fast corner. The replica-clamped
  base keeps the core conducting for about half a cycle, so the conduction edge lies above vdd there
  at any useful amplitude. Three attempts (vco bench and one-band runs, schematic, 2026-12-23): the feed
  current alone reads about 1.36 V at the 0.29 V amplitude needed; a regulator with a Vbe-tap threshold
  reads 1.37 to 1.38 V and lets the fast amplitude run 12 to 15 % above slow; a regulator with a
  constant-gm threshold and 290 fF base coupling reads 1.367 V at fast and 1.308 V at slow, but the
  coupling costs 1.7 % of frequency and the slow corner's top falls to 3.273 GHz against 3.28 GHz.
  450 fF of coupling squegs. A cascode, a lower centre tap or a lower core supply are the ways left,
  and each reaches outside vco_core. The regulator is kept off the product.
- The vco bench's 5 ns runs start from the operating point, so with a regulator they measure start-up
  and not the regulated amplitude. A regulator needs its node preset from run to run.
- Its settling run counts 30 periods in 10 ns, which fails below 3.0 GHz at band 8. A slower core
  needs a count of 25.

Reference buffer alignment
--------------------------

- The PFD zero sat 35 ps from the sampler's lock point because of the sampling instant, not the pump's
  offset. The ref_buffer now locks its replica edge to a replica of the sampling switch, driven from a
  capacitive divider of 0.3 so that the replica track pair is the edge pair scaled and centred on vcm.
  The alignment bench reads a PFD error of −10.0, −7.8 and −6.9 ps at typical, slow and fast with the
  sampler on its zero (alignment bench, schematic, 2026-12-23).
- The divider's upper capacitor was first sized against an assumed 66 fF on the track node. The
  measured 47 fF asks for 20 fF.
- In lock the leak pair and the pump's own offset leave about 20 mV on the replica's hold pair, which is
  1 ps of edge.

Loop model and block measurements
---------------------------------

- After the ref_buffer gained its vcm input, the model's SSPD deck still used the old ports, and every
  model run failed there. It connects vcm now.
- After C2 moved into vco_core, the oscillator deck's own stand-in for it counted C2 twice. Removed.
- The agreement figure, divided by the error at release, read too high or too low once the release
  error included the free drift up to the SSPD's enable. It divides by the error at the SSPD's first
  sample.
- The CPU of a block run was the difference of the process's child CPU before and after it, which also
  counted runs in parallel threads. Each run now reads its own process's CPU.
- At the slow corner the coarse sweep puts the SSPD zero 13 to 15 ps early, so all four fine points fall
  before it and the fit extrapolates the last 1 to 2.5 ps. Ending the coarse sweep later moved the fast
  slope by 6 % and still left slow off-centre, so it was reverted. The slope is good to about ±6 %, and
  the bandwidth stays inside 2 to 5 MHz over that spread.
- The typical held slope fell from 10.89 to 8.60 mV/ps after the ref_buffer alignment, because the zero
  now sits about 13 ps before the steepest part of the held-voltage curve. The typical bandwidth is
  2.80 MHz (model bench).

Oscillator start and the loop's release
---------------------------------------

- The loop runs at fast and slow started +44 and −53 ppm from their open runs' estimate (loop bench,
  schematic, 2026-12-24). The oscillator with every load and a stiff vctrl (make vco-start, typical,
  400 ns) drifted +230, +56, +10 and +3.3 ppm at 20, 100, 200 and 300 ns. As the swing builds it kicks
  the var_b gates about 12 mV low through their 1 pF couplings and pulls var_high 3.3 mV low, and both
  came back through 31 kΩ with about 50 ns. A 1 mV move of var_high moves the oscillator −33 ppm at
  typical and −38 ppm at slow.
- The gate resistors are now 4 kΩ and the var_high and var_low ladder 5 kΩ in all (240 µA, 0.32 kΩ at
  var_high), with the same 0.93 and 0.54 of vdd. The gates are within 0.7 mV of their final value by
  20 ns and 0.05 mV by 50 ns at every corner, and the typical drift reads +11.5, +1.1, +1.7 and
  +0.3 ppm at 20, 100, 200 and 300 ns (make vco-start, 2026-12-25). The lower gate resistance costs
  about 4 % of swing (0.429 to 0.413 V at typical) and 0.27 mW in the ladder.
- The steeper lock point at slow raised the bandwidth to 5.05 MHz. C2 inside vco_core is now 1.74 pF,
  so C2 reads 2.36, 2.21 and 2.07 pF at slow, typical and fast (model bench) and the slow bandwidth
  4.81 MHz.
- A tail of about 20 ns remains at slow and fast (+115 and −38 ppm at 20 ns, +11 and −2 ppm at
  100 ns). The varactor ladder, the bank bias, the buffers' gate ladders and the sampler buffers'
  presets were each ruled out by 100 ns runs at slow. Its cause is not shown.
- The vco bench carried a 1.5 pF stand-in for C2 behind vctrl, which loop_filter does not contain, so
  its ripple read about 40 % low. The bench now has the real loop filter behind vctrl, and the ripple
  reads 30.9 mV at typical against 18.3 mV before (vco bench, 2026-12-24).
- With the gates settling in about 5 ns, the loop bench's start-up kick fit no longer found one RC tail.
  It took residues under 1.1 mV that decayed in 5 to 7 ns back to time zero, and started from those
  presets the oscillator moved by +53 ppm at slow and −9.6 ppm at fast over the open runs' window. The
  presets added a tail instead of cancelling one, so they were removed with their fit.
- The oscillator still drifts after the pre-roll. At fixed vctrl, against 230 ns, it reads +16, +128
  and +28 ppm at 20 ns and +3.5, +17.5 and +5.9 ppm at 80 ns (typical, slow, fast). The open runs'
  estimate is read 15 to 45 ns after the start, so it missed the free cycles by −6.2, −90.3 and
  +13.3 ppm, and the oscillator with its loads alone at the same preset misses them by −8.5, −88.2 and
  +13.9 ppm. The cheaper run stands for the whole loop within 2.4 ppm.
- The loop bench now runs the oscillator with its loads for 220 ns (run start) and a 45 ns twin 15 mV
  higher (start_twin). The start run's miss over the free cycles corrects every open run's estimate,
  the start run sets the first preset, and the twin gives the gain in place of the whole-loop probe.
  With it every corner locked, and the closed runs started 3.7, 23.5 and 7.1 ppm below the estimate at
  typical, slow and fast (loop bench, schematic, 2026-12-25, the sampler buffer before its current-source
  loads).
- At slow, the oscillator with its loads and the sampler at the closed run's preset, given the closed
  run's reference edges, fell by up to 16.6 ppm at 90 ns and 8.0 ppm over the free cycles against a
  twin on the pre-roll's reference grid. That step comes from the bench: the alignment moves the first
  released reference edge 2 ns early, and the sampler buffers' clock moves with it. The rest, about
  10 ppm within 10 ns of the release and 6 ppm by 210 ns, is not placed in a block yet.

Sampler linearity over the corners
----------------------------------

- The model bench read held slopes of 8.60, 10.43 and 11.37 mV/ps at typical, slow and fast, and part of
  that spread was the measurement. Its coarse sweep started two reference cycles after the pre-roll's
  last edge, and the sampler buffer's tail comes from a switched-capacitor reference on the sampling
  clock, which drifts while that clock stands still. In a step test at typical, sc_node rose from 0.64
  to 0.82 V in 20 ns and the buffer's differential swing fell from 0.558 to 0.396 V at 60 ns, back to
  0.551 V only at 220 ns. The sweeps' reference now runs on from the pre-roll. With that alone, the old
  schematic reads 8.77, 9.89 and 10.65 mV/ps.
- With the buffer settled the held voltage was still curved. Over 20 ps the early side's slope lay 11.5,
  8.9 and 15.0 % below the slope at the zero. Three step tests at typical placed the cause: the pump on
  or off moved the held voltage by less than 0.1 mV, the buffer's own recorded edge replayed into the
  sampler gave the same curve, and an ideal ramp of the same slope gave a line straight within 3.1 %.
  The curve was the buffer's edge. Its 400 Ω loads made the edge an RC response, steepest 15 ps before
  the crossing and 30 % slower 25 ps after it.
- The second stage now has PMOS current-source loads whose gates take the output common mode through
  10 kΩ. Its pair is 64 µm, so the tail node stays above the mirror's triode region. The edge is a ramp
  of tail current over load, and the track bias is 10 kΩ in place of 50 kΩ, so less of one sample is
  left at the next. The held slope at the zero reads 7.83, 7.45 and 7.99 mV/ps, both sides stay within
  6.6 % over 20 ps, and a sample leaves 2.5, 4.9 and 0.5 % of itself at the next (model bench,
  2026-12-25). The memory at slow is partly unexplained.
- Before that, 24 µm loads with a 32 µm pair put the output common mode at 0.57 V and the falling side
  out of saturation, and 48 µm loads with 50 kΩ of track bias left a memory of 10.4 % at slow.
- The held voltage is now a clipped ramp, which a tanh of a sine cannot follow, so the real-number SSPD
  holds a ramp clipped at the largest held voltage.
- The buffer's delay grew from 64 to 98 ps. The replica in the divider's path carries the same delay,
  and the PFD error with the sampler on its zero reads −5.6 ps at typical against −10.2 ps before
  (alignment bench, 2026-12-25). The alignment sweep starts 50 ps later.
- The new loads made the whole loop's operating point fail at typical ("Transient op failed", loop bench,
  CI run). The loads' common-mode gate is now one of the slow nodes that the quiet run settles and
  every later run presets.

The blocks in the loop
----------------------

- The loop bench reads each block inside its own closed run. The SSPD and the helper's pump reach vctrl
  through 0 V ammeters in a copy of the top level, and each reference cycle gives the sampled error at
  the tank, each pump's charge, vctrl, C1 and the frequency. The ammeters cost no measurable CPU.
- At typical (loop bench, schematic, 2026-12-24, the blocks of that day) the detector moved 0.405 fC a
  ps against the block bench's 0.340, its first cycle gave 0.90 of that against 0.96, and its zero at
  the tank sat at −86.7 ps against −83.8 ps. K_VCO read 111.8 MHz/V, or 117.1 MHz/V with 10.6 % of it
  behind 69 ns, against 114.8 MHz/V from the oscillator bench. The filter read within 1 % of its block.
  The helper moved at most 0.09 fC a cycle.
- Taken one at a time into the linear loop (tools/inloop_terms.py), the detector's zero at the tank
  brings the agreement from 25.5 to 7.0 %, its gain to 22.1 %, and every term together to 5.3 %. At
  lock the error at the sampler buffer's output sits within 0.04 ps of the bench's zero, so the zero's
  difference is the tank-to-buffer delay, 66.3 ps in the loop against 63.0 ps in the SSPD bench, whose
  tank is a sine of 0.429 V a side where the loop's swings 0.465 V.
- The models now take that delay from the oscillator with its real loads. A 10 mV vctrl step of the
  oscillator against its twin gives the gain, the share of it behind a first-order lag and the
  tank-to-buffer delay at the loop's band and vctrl: 122.7, 158.5 and 157.4 MHz/V, 9.5, 10.9 and 17.5 %
  behind 5.6, 10.0 and 4.0 ns, and 102.2, 103.6 and 101.0 ps against the SSPD deck's 97.9, 101.3 and
  95.4 ps at typical, slow and fast (model bench, schematic, 2026-12-25). The linear loop and the
  real-number oscillator carry the lag, and both settle on the SSPD's zero referred to the real tank.
- With those, the real-number loop agrees with the transistors on the phase step within 11.8, 13.9 and
  13.9 % at typical, slow and fast, and the linear loop within 2.9, 3.9 and 7.5 % (loop bench,
  schematic, 2026-12-25). With the SSPD's zero and K_VCO taken as before, the same transistor runs read
  42.3, 18.2 and 51.9 % (linear 33.1, 20.7 and 56.6 %). The loop bench costs 3,436, 3,140 and
  3,985 CPU s, of which the oscillator step takes about 150 s.

Crossed corners
---------------

- The vco bench counts 30 periods in its settling window, so it cannot measure a band 8 below about
  3.0 GHz. At fast transistors with slow passives and −40 °C it printed no figure. Band 1 at 0.30 V
  (2.782 GHz) shows that tuning_low is met there. A longer window or fewer counted periods would lift
  the limit.
- The sspd bench found no operating point at slow and cold (gmin and source stepping fail at vmid).
  With ``.options rshunt=1e12``, as the vco bench sets, it converges: 7.70 mV/ps held slope.
- The activity margin follows the passives: 8 to 12 ps with slow passives, 0.5 to 5.6 ps with fast
  ones. At slow transistors with fast passives it is 0.5 ps, so a helper there may park with its flop
  set, and the release step is what hands it over. Not fixed.
- The bands sit 0.35 % high with slow transistors and fast passives at 105 °C: band 0 starts at
  3.131 GHz against at most 3.12. The top has 1.1 % to spare at the slow corner, so moving every band
  down 0.5 % would meet both ends. Not fixed.


Control logic
-------------

- The sequencer's fixed 1 µs bias wait was shorter than the bias start-up at the slow corner (1.07 µs)
  plus the oscillator's 150 ns, so the first count timed out into cal_fail (model). The search now
  waits for 16 cycles of the divided clock, up to 3 µs.
- A frequency monitor that ran only in lock stopped as soon as a 0.5 % error set lol, and never flagged
  it (model). It now runs while the clock is delivered.
- Pins decoded from a multi-bit state could glitch the clock gate and add 1.6 GHz edges to a count.
  Every sequencer pin is a flop, one cycle behind the state.
- A testbench reset that starts low at time zero gives no falling edge, so the asynchronous resets never
  fire and the divided-clock domain stays unknown. Every bench drives reset_n low after time zero.
- In Icarus 13 a package function called in a port connection returns X, and ``ref`` task ports are not
  supported. The logic uses a continuous assignment and waits on pins picked through an enum.
- The helper's pump stayed enabled in lock, so a stopped reference left dn high and fll_pump sank
  100 µA for the 300 to 340 ns the watchdog needs. C1 fell 185 mV (logic bench, model, typical). The
  helper's pump now runs in ACQUIRE only, gated after the hand-over, and a loss of lock returns to
  ACQUIRE, which turns it back on.
- The SSPD-alone release was repeated in every stepped band, so a failed band cost 756 cycles and two
  steps took about 23 µs. The release now runs only in the band found or forced, and after a loss of
  lock. One step locks in 16.34 µs (logic bench, band_step case). Two steps still take 20.73 µs in a
  variant of that case that was not kept.
- A guard in the bench's reference generator that forced the next rise half a period after the fall
  fired every cycle, because the fall is taken 1 ps late, and stretched the period to 10.001 ns. It now
  acts only when the next edge is already past.

- The discriminator flops were cleared by the inverted reference, the edge that reads them. Behind a
  0.5 ns clock tree, a round trip through the macro shorter than the tree reached the capture flops
  first, and after a 1 ns phase step in lock the SSPD stayed on and ``locked`` stayed high at round
  trips of 0 and 0.25 ns (logic bench, case clear_round_trip, model, typical, 2026-12-24). Each clear
  now rises from a flop toggled on that falling edge, so no capture can read its own clear.
- Releasing the clears from a flop on the rising edge put the release behind the clock tree. A dn_out
  pulse that begins before the reference rises ends when pfd_reference rises, 0.51 to 0.86 ns later
  (replica delay, model bench, fast to slow), and at round trips of 0.5 ns and more the flops missed it
  and the late step went unreported (same case, a variant that was not kept). The clears fall with the
  reference through one gate, which cannot glitch because both of its inputs move the same way at each
  edge. The flow must keep that gate's reference input off the balanced clock tree.
- An RTL bench cannot show the race, because the combinational clear and the capture flops share one
  net, so a delayed clock delays the clear too. The case runs a flat Yosys netlist of pll_control in
  which each flop's clock passes a 0.5 ns delay and every gate sees the reference port at once.
- With the held voltage taken as a clipped ramp (sspd_swing 0.38 V against 0.52 V before), ``locked``
  rose 128 silent cycles after a 1 ns phase step while the sampled phase still sat 2 to 7 ps from the
  SSPD's zero and moved towards it by about 5 ps/µs: ten failures of case clear_round_trip (logic
  bench, model, typical, 2026-12-25). A tail that slow is of the order of the filter zero's time
  constant, R x C1 = 0.91 µs; its cause in the hand-over is not yet shown by a step test. Lock now
  needs 256 silent cycles, 2.56 µs, and the case passes; the cold start locks in 10.73 µs and one band
  step in 18.70 µs (same bench, with the typical parameters of the oscillator step).

Control logic in the flow
-------------------------

- The first SDC stopped the clock at every pin on the reference net that is not a register clock. The
  kit has no falling-edge flop, so synthesis clocks those flops through one inverter on that net, and
  the stop left 45 of 388 registers without a clock, whose slack would read as met. The SDC now finds
  the release gate backwards from the clear ports and stops the clock only there. The flow bench fails
  when a register has no clock or the stopped pin is not on the reference net.
- At floorplan, timing repair swapped the release gate's inputs, so the reference moved to the pin
  without the stop. A dont_touch on the gate stopped the clock tree builder (ODB-0370), so pin swap and
  gate cloning are off for the whole flow.
- The clock tree builder gave the release gate's reference input a root buffer of its own, and port
  buffers sat between the gate and the clears. The clears fell 0.44 ns after the reference against
  0.30 ns at slow. A step after the clock tree removes those buffers, and the release takes 0.22 ns.
- The clear's minimum delay also timed the reference's own fall through the gate, 0.12 ns at fast
  against 0.25 ns. That fall cannot raise a clear, because the flop that arms it toggles on the same
  edge behind the tree, so it is a false path on that edge through the gate only.
- Routing at 35 % utilisation on the platform's tracks took about 10 minutes on 2 cores. Tracks on the
  site and row grids, 55 % utilisation and half of Metal2 reserved in the global router bring the whole
  flow to 4.7 minutes (flow bench, 2026-12-25), with a worst slack of +0.050 ns (hold at fast) and no
  routing or antenna violation. The divided clock is timed at 8.6 ns with a source latency of 0.51 to
  0.86 ns, the replica delay of the model bench from fast to slow.
- The router's checker run in the flow's final session after extraction reported 13,451 markers, and a
  fresh session on the same database found none. The routing checks run in a session of their own.
- ``make lvs`` of the stock flow does no LVS on this platform as installed: the platform leaves
  KLAYOUT_LVS_FILE unset, and the platform's own deck does not read the inputs that the flow passes.
  No row needs it.

Real-number models
------------------

- With a pump that moves I·Δt, the first cold start with a leak handed over during a cycle slip, so the
  helper never parked and the case passed even with the first loop's activity threshold. The case now
  presets the park (200 kHz on C1, PFD error 1 ps beyond the edge) and fails with the old threshold.
- The first park took the last divided edge from before the search windows, 2.5 ns off. It now waits
  for two divided edges in acquisition.
- In Icarus 13 ``$realtime`` is wrong inside a package and ``$isunknown`` of a concatenation always
  returns 1; ``parameter`` is a keyword, string ``getc`` and package-scoped task calls are not supported,
  and a string ``case`` statement miscompiles. The models avoid each.

- The model bench runs the settling run's start with every sign (one VCO period late and early, each
  500 ppm fast and slow) through the real-number loop from preset codes with the hand-over module alone,
  and prints the frequency error at the hand-over, its time and the time each start last fails the lock
  meter. Every start meets the meter within 3.40 µs at every corner, and the worst is the +500 ppm park
  at typical, last failing at 3.25 µs (model bench, model, 2026-12-25; the table below).
- The phase-step case first read the start one period early a whole reference period wrong. A dn pulse
  left from the divided edge before the aligned pair took the aligned reference edge, so the helper
  pumped up through most of each period. The case now clears the PFD 1 ns before the earlier edge of
  the pair, and a start whose first helper pulse goes against it fails.
- A helper parked at its dead-zone edge hands over with only 19 to 35 ppm in the model, where the plan
  expected 190 ppm or more.
- The transistor helper moves 3.9 to 7.3 fC at the activity threshold, where the model's I·Δt moves
  0.55 to 0.99 fC (discriminator bench, schematic, 2026-12-24). With that measured charge in a scratch
  copy of the discriminator model, the parks hand over 0.66 to 1.81 µs sooner, so the helper pump's
  excess charge (F6) shortens the creep and does not lengthen it. The slowest start is then the one
  that the helper speeds up (2.35 to 3.02 µs). The model bench does not measure that charge yet, so the
  models keep I·Δt.

  .. list-table:: Settling starts in the real-number model (model bench, 2026-12-25)
     :header-rows: 1

     * - corner
       - start
       - hand-over, µs
       - error at hand-over, ppm
       - last fails the meter, µs
     * - typical
       - late, +500 ppm
       - 0.405
       - +616
       - 3.06
     * - typical
       - late, −500 ppm
       - 1.645
       - +24
       - 2.90
     * - typical
       - early, +500 ppm (park)
       - 1.975
       - −19
       - 3.25
     * - typical
       - early, −500 ppm
       - 0.385
       - −588
       - 3.01
     * - slow
       - late, +500 ppm
       - 0.355
       - +618
       - 2.87
     * - slow
       - late, −500 ppm
       - 1.915
       - +25
       - 2.45
     * - slow
       - early, +500 ppm (park)
       - 2.295
       - −22
       - 2.83
     * - slow
       - early, −500 ppm
       - 0.335
       - −592
       - 2.81
     * - fast
       - late, +500 ppm
       - 0.395
       - +648
       - 2.35
     * - fast
       - late, −500 ppm
       - 1.185
       - +35
       - 2.11
     * - fast
       - early, +500 ppm (park)
       - 1.365
       - −26
       - 2.48
     * - fast
       - early, −500 ppm
       - 0.375
       - −619
       - 2.38

- The plan's settling table was made at the unity-gain frequency. From the model bench's own −3 dB
  figures it reads as follows, the loop run from the linear loop (20 ps release, 10 ppm preset, the
  SSPD enabled at cycle 17, the worst of both signs of each) and the settling run from the worst of the
  four starts above (model bench, model, 2026-12-25, with the blocks of 2026-12-24).

  .. list-table:: Time to the lock meter against the −3 dB bandwidth
     :header-rows: 1

     * - corner
       - −3 dB bandwidth, MHz
       - loop run, last fails the meter, µs of 0.70
       - settling run, last fails the meter, µs of 3.40
     * - typical
       - 3.29
       - 0.67
       - 3.25
     * - slow
       - 4.73
       - 0.59
       - 2.87
     * - fast
       - 4.56
       - 0.60
       - 2.48

CI time
-------

- The whole CI run does not end within CI's 120 minutes on these circuits: the CI run of 2026-12-23 was
  stopped after two hours in its three settling runs. Its decks were timed by hand on 2026-12-23, one
  core a run, over their first 20 ns at typical. The whole transistor loop takes 219 time points a
  simulated ns at its 5 ps step and 3.4 Newton iterations a point, and spends 88 % of its time
  evaluating devices: 4.8 CPU s a ns. It holds 663 MOSFETs and 6 HBTs, and one evaluation of a
  MOSFET (the kit's PSP 103 through OSDI) costs 8 to 11 µs. The settling run, with the fitted
  oscillator and dividers, takes 150 time points a ns and 3.1 CPU s a ns, or 2.8 with 439 MOSFETs
  once the replica sampler buffer and the output buffer are left out (they drive nothing there, and
  their load on the tank is in the fit).
- The settling run needs about 3 µs. In the real-number model with the typical parameters of that CI
  run (phase-step case started one VCO period off, with no frequency error and with +500 ppm, model),
  the SSPD is enabled 0.67 and 0.45 µs after release, and the lock meter's window (20 sampled errors
  within 3 ps, a drift under 3 ppm, within 10 ps of the zero) is first met 2.69 and 2.87 µs after
  release. The slow part is the filter's zero (R·C1 = 0.8 µs) unwinding the charge that the helper left
  on C1. At 2.8 CPU s a ns the run costs about 8,400 CPU s at typical, more than CI's whole limit of
  7,200 s, before its preparation of about 1,300 s. The whole settling run at typical, made later that
  day on a lightly loaded machine, took 7,961 CPU s, 6,988 of them in its 3.05 µs closed run.
- The filter's zero cannot take much of this. In the same model, C1 of 60, 40 and 30 pF in place of
  80 pF brings the meter to 2.4, 1.6 to 1.95 and 1.35 to 1.55 µs, but the linear model's peaking at
  typical (the CI run's block figures) rises from 0.76 to 1.00, 1.46 and 1.92 dB against the limit of
  1.5 dB.
- The plan's budget of 10 to 15 minutes for the 3 µs settling run needs about 0.25 CPU s a ns. At the
  measured cost of an evaluation, 3.3 iterations and 150 time points a ns, that is about 45 MOSFETs;
  the plan's 230 devices for the whole loop (about 170 in the settling run) would still take about
  45 minutes a corner.
- The long runs now have fixed lengths set by count: the whole loop 70 reference cycles (0.70 µs)
  after release, the settling run 340 (3.40 µs), ten_cycles ten cycles in all. Measured at typical
  with ``signoff sim`` on 2026-12-23 and 2026-12-24, one bench at a time beside two or three others
  (schematic): the loop bench 3,982 CPU s, its closed run 2,844 s for 0.75 µs with the pre-roll
  (3.8 CPU s a simulated ns); the settling bench 4,961 CPU s, its closed run 4,295 s (1.25 CPU s a
  ns at the 15 ps step, above the 1.07 of the plan); ten_cycles 974 CPU s; the model bench 318 CPU s.
- The loop bench's open runs trimmed the preset in three steps at typical, because the tuning's K_VCO
  was 4 % short of the whole loop's and the second run landed at +10.1 ppm against the 10 ppm
  tolerance. The first open run now has a twin 15 mV higher beside it, and the first trim goes by the
  gain between the two: typical and slow then reached +0.2 ppm in two steps. At fast the first run
  sat 4,481 ppm low, because the oscillator bench's vctrl for 3.2 GHz is about 0.1 V below the whole
  loop's there, and its third run reached +1.8 ppm. The kick and open runs need only the band and its
  gain, so they now run beside the other block measurements.
- With the 20 ps release and the 10 ppm preset (loop bench, schematic, signoff sim at typical on
  2026-12-23) the typical loop locked under the stricter meter: 0.01 ps from the zero, a span of
  0.52 ps and a drift of +2.72 ppm against 3. The linear loop predicted +2.25 ppm at the run's end. The
  margin on the drift is small, and the linear loop gives 2.3 ppm at 0.8 times the typical gain, so
  the bandwidth's spread over the corners (F4) decides lock_corners.
- ten_cycles runs four cycles in lock, three with the oscillator 20 ps late and three 20 ps early, so
  the trend and each step are read over windows of equal length. Its pre-roll is 30 ns with the slow
  nodes preset, because the sampling instant and pfd_reference have settled by the third reference
  edge. The start-up kick run is left out, since a run of ten cycles started in lock sees at most about
  1.5 ps a cycle of the kick's tail, which the in-lock trend removes (0.003 mV at typical).
- The model bench spent 186 of its 407 CPU s at typical in the SSPD's runs and 43 s in the
  discriminator deck, whose 39 transients each searched for the same operating point. The SSPD
  deck now starts the sampler buffer from the oscillator run's own settled state with 10 reference
  cycles of pre-roll in place of 40, and the discriminator's starting state is found once and given
  to every transient by ``.ic``. The bench then took 318 CPU s, and no row figure moved by more than
  0.03 % (bandwidth 2.8011 to 2.8003 MHz).
- The settling run's 15 ps step fails its own check (``make settling-step``, typical, 60 reference
  cycles after release, against 5 ps from the same fits, 2026-12-24). The held voltages moved by up
  to 2.14 ps against a tenth of the zero bound (1 ps), and the drift by −3.36 ppm against 0.3 ppm. The
  distance from the zero moved −0.77 ps (bound 1 ps), and the hand-over came in the same cycle (36)
  with +617 ppm at both steps. At 10 ps the moves were 1.40 ps and −3.68 ppm. The sampling instants at
  15 ps come 0.5 to 2.7 ps late, and the largest held difference sits at the hand-over. The window ends
  in the pull-in, where the phase still moves at about −100 ppm, so its drift parts by 3 % at either
  step, and a window that ends in lock would need a 3.4 µs run at 5 ps (about 7,500 CPU s). The
  settling row is therefore read at 15 ps with this caveat, and the step stays on the pending list.
- The settling run at typical (settling bench, schematic, signoff sim on 2026-12-23, 15 ps) locked on
  the right point from one VCO period and +500 ppm off: the SSPD was enabled 0.365 µs after release
  with +617 ppm left by the helper, and the loop ended 4.7 ps from the zero with a span of 1.14 ps and
  a drift of +2.79 ppm against 3, last failing the meter at 2.41 µs. The real-number model with each
  corner's parameters from the loop bench (phase-step case from the same start, model) reads +1.38,
  +1.58 and +0.35 ppm at 3.40 µs at typical, slow and fast, so slow is the corner with the least margin.
- The CI run on a clean clone of 2026-12-24 (schematic, every bench at every corner at its fixed
  length) took 117 minutes on 8 cores. The settling run locked at every corner: drifts of −0.24, −0.17
  and +0.89 ppm and last failing the meter at 2.36, 1.95 and 1.80 µs at typical, slow and fast, with
  +617 to +630 ppm at the hand-over. The settling row had stood on the pending list for slow and fast,
  and that run failed only on the stale row, which was then removed. The loop locked at typical and
  fast (+2.5 and +2.7 ppm) and not at slow (−6.2 ppm, 144 % of the release moved, so the SSPD's pull
  overshot the zero). Under the CI's load the settling run cost 5,296 to 5,707 CPU s and the fast loop
  5,309, over their budgets of 5,100 and 4,500, and ten_cycles at fast 1,502 against 1,200. The
  settling runs started about 22 minutes in, because the preparations of six long benches ran
  together on the 8 cores, and the fast settling run set the end of the spec check.
- Under the CI's load the settling runs' preparations took 800 s of wall time for about 670 CPU s (the
  CI run of 2026-12-24: their closed runs started 1,311 to 1,398 s into the spec check), and the fast
  loop's kick and open runs took 1,400 s for about 1,000 CPU s, because the preparations of six long
  benches, two or three runs each, shared the 8 cores with the last vco runs. The runs that set when a
  bench's closed run starts now keep their priority: the loop bench's block measurements run at a
  niceness of 10 beside its kick and open runs (they had ended 750 s before the last open run at
  fast), and ten_cycles, which ended 2,500 s before the fast loop, runs at 5.
- The settling run's tank was two trapezoids from a d_osc, whose edges set four breakpoints a VCO
  period, and the run took 37 time points a period against the 21 of its 15 ps step (410,485 rows in
  3.45 µs, CI run of 2026-12-24 at typical). The tank is now two sines of the measured amplitude on a
  phase that a 1 F capacitor integrates from the fitted frequency table, and the divided output a
  tanh of a sine of the same phase with the measured delay and rise, so no source has an edge of its
  own. Over the first 150 ns of the typical deck (one core, 2026-12-24) the points fell from 18,068 to
  10,459 and the CPU from 217 to 134 s. The sine also matches the transistor tank's crossing slope
  without a fit (2π·f·A: 18.5 against the measured 18.61 mV/ps differential at typical), where the
  trapezoid took it from the fit. The whole settling bench at typical (signoff sim, schematic,
  2026-12-24) then cost 3,747 CPU s, its closed run 3,162 s (0.92 CPU s a ns), and locked with a drift
  of +1.27 ppm, last failing the meter at 2.30 µs, with +656 ppm at the hand-over at 0.355 µs (the CI
  run's trapezoid: 2.36 µs and +617 ppm at 0.37 µs). The open-loop PFD residual moved from 26.5 to
  1.1 ps, since the sampler buffer's delay follows the shape of the tank that drives it. A
  known-answer test runs the fitted oscillator alone in ngspice for its period, amplitude, divided
  delay and rise, and its frequency against vctrl.
- With the sine the 15 ps step reads further from 5 ps in the step check (``make settling-step``,
  typical, 60 reference cycles after release, 2026-12-24): held voltages 3.37 ps against a bound of
  1 ps, distance from the zero −1.52 ps against 1, drift −17.8 ppm against 0.3, the hand-over in the
  same cycle (35) with +656 against +630 ppm. The trapezoid's breakpoints had put more points into each
  period (2.14 ps, −0.77 ps and −3.36 ppm). The window still ends in pull-in at −162 ppm, so its drift
  is a difference of two fast ramps. The step stays on the pending list with these figures.
- The loop bench's first open run sat 4,481 ppm off at fast (CI run of 2026-12-24), because the
  oscillator bench's lock voltage there is about 0.1 V below the whole loop's. The kick's run is the
  loop's own oscillator at the band and the first preset, so the frequency it settles to (its four
  windows' tail) now moves the first preset by the tuning's gain. Read again from that CI run's kick
  and open runs, the kick's run settled +9, −312 and +89 ppm from the first open run at typical, slow
  and fast. The fast loop bench (signoff sim, schematic, 2026-12-24) then opened at +619 ppm and
  reached +0.3 ppm in two steps, one open run (290 CPU s) fewer.
- The tuning ran one point twice where the band picked was a probe band (band 3 at fast: tune_3_6300
  in ten_cycles and settling), 36 CPU s each time. A point already run is now taken as it is.
- The loop at slow did not lock in the CI run of 2026-12-24 because its closed run started −148 ppm
  from the open runs' estimate (``release_offset_ppm``): the oscillator still fell 266 ppm between 20
  and 200 ns of an open run. Two causes, each read from 200 ns open decks made from that run's slow
  folder (one core, 2026-12-24, read from 20 to 100 ns, before the helper turns on at 90 ns). First, the
  kick's fit took each varactor node back to its operating point, but the swing holds var_a_p and
  var_a_n up to 4 mV from it; with the old presets the frequency, vctrl taken to C1, read −33, −92,
  −114 and −126 ppm in 20 ns windows, still falling, and with the tail fitted to where the swing holds
  each node (four windows, the settled value from their steps) −184, −222, −227 and −224 ppm, flat
  from 40 ns. Second, the open run's estimate took vctrl to C1 by the tuning's gain, 137 MHz/V, where
  the whole loop's own gain at slow is 159 MHz/V; the 45 ns open run with the new presets then
  estimated −186 ppm against the −224 reached. The probe run's twin now gives the gain that takes each
  reading to C1.
- With both mended, the CI run on a clean clone started at 06:49 on 2026-12-24 (schematic, every bench
  at every corner at its fixed length) started the loop's closed runs +0.13, −56 and −16 ppm from the
  open runs' estimate at typical, slow and fast. Slow and fast locked (drift −0.74 and −0.06 ppm, 0.33
  and 0.29 ps from the zero). Typical did not: its phase ended 0.27 ps from the zero with a span of
  0.73 ps after moving 101 % of the release, but drifted +3.49 ppm against the meter's 3. The earlier
  run's +2.5 ppm there had the oscillator still relaxing under it; with the start true to 0.1 ppm the
  run shows the loop's own slow tail after the 20 ps step, which the linear loop puts at +1.79 ppm, so
  the transistors' tail is about twice the model's. lock_typical stands on the pending list with these
  figures; the filter's margin and the model's agreement are the work that follows. What is left of
  the offset at slow (−56 ppm) is not yet explained. The settling run with the sine tank locked at
  every corner (drift +1.27, +1.54 and +0.61 ppm, last failing the meter at 2.30, 2.31 and 1.96 µs)
  for 2,716, 2,659 and 2,843 CPU s, and the loop bench cost 3,349, 3,021 and 4,099 CPU s, each within
  its budget. The whole run took 82 minutes (spec check 72.7, fault reruns 8.5) against 117 before.
- The same work on a clean clone of db7d27e, started at 09:07 on 2026-12-24 on a machine of the same
  size after a restart, gave every figure of the 06:49 run again but took 93.5 minutes (spec check
  82.4, fault reruns 10.0) against 90: each bench's CPU time was 12 to 33 % higher (loop 3,820, 3,398
  and 4,902 CPU s, the fast one over its 4,500; settling 3,236, 3,084 and 3,352; ten_cycles 1,033,
  1,074 and 1,158; model 312, 310 and 333). What sets the end is the order of the runs as well as
  their cost: the fast loop's preparation shares the cores with ten_cycles and the model bench, so its
  closed run starts 26 minutes in, and in the last 20 minutes of the spec check at most three cores
  are busy. The fix to try is to give the loop benches' preparation the cores first and let the short
  benches fill the tail; ``ci_time`` stays on the pending list until a run meets 90 minutes.
- A second run on a clean clone of 17a8bf4 (started at 10:46 on 2026-12-24, only the pending list and
  the docs changed) gave the same figures in 106.5 minutes (spec check 96.2, fault reruns 8.9), with
  each bench's CPU time another 10 to 20 % higher: loop 4,534, 3,898 and 5,712 CPU s, settling 3,702,
  3,563 and 3,855, ten_cycles 1,154, 1,127 and 1,347, model 353, 351 and 371. The same decks cost more
  CPU time from run to run on this machine, so the margin to CI's 120 minutes is about 14 minutes; the
  order of the runs and the cost of the fast loop's closed run are the first work on CI time.
- Typical missed the lock meter by its drift alone (+3.49 ppm against 3, loop bench, schematic, CI
  run on a clean clone of 17a8bf4 started at 10:46 on 2026-12-24). Its sampled phase, read from that
  run's waveforms, does not follow the linear loop. In the first cycles after the SSPD's enable the
  oscillator's frequency rises to 37, 84, 120 and 142 ppm where the linear loop jumps to 53, 105, 137
  and 153. After its overshoot to −22.47 ps the phase returns with a time constant of about 135 ns, not
  the zero's 0.8 µs. A least-squares fit of the linear loop with a lag on part of the oscillator's
  control (a script that was not kept) matches the 53 samples after the enable within 0.02 ps rms. In
  that fit 54 % of the control acts through a 21 ns lag, which fits the varactors' AC-coupled gates:
  their bias resistors bring them back after each step of vctrl. The fit also takes 1.29 times the
  pump's gain, 0.88 times R and 0.90 times C1, and a zero 0.8 ps later than the open runs put it. The
  fitted loop reads +3.41 ppm at the run's end. The loop is slower at typical than at the other
  corners (2.80 MHz against 4.28 and 3.93 in the model bench), so the tail sets that corner's row.
- In the fitted loop a 15 % larger R brings that drift to +1.35 ppm. A 25 % larger C1 reads +2.45 ppm,
  but it slows the settling run's pull-in: the linear loop raises that run's drift at 3.40 µs by 60 %
  at typical. The filter's R is now 44.2 µm of rppd (11.4 kΩ at typical), so the zero sits at
  0.17 MHz. The model bench (signoff sim, schematic, 2026-12-24) reads 3.29 MHz and 0.63 dB at
  typical, and 4.73 MHz and 1.00 dB at slow, within the rows' 2 to 5 MHz and 1.5 dB.
- With that R, the loop bench locked at typical (signoff sim, schematic, 2026-12-24): drift +1.08 ppm,
  0.01 ps from the zero, span 0.22 ps, moved 100 % of the release. At slow it locked with a drift of
  −0.25 ppm, 0.32 ps from the zero. The settling run at typical locked too, with a drift of +1.64 ppm
  against +1.27 before, last failing the meter at 2.39 µs of 3.40 (2.30 before). The hand-over came
  at 0.35 µs with +642 ppm.
- At fast the same loop bench did not lock: the phase ended 1.76 ps from the zero, drifting +3.75 ppm.
  Its closed run started +44 ppm from the open runs' estimate, where the CI run with the earlier R had
  started −16 ppm from it. Before the SSPD's enable the phase first moved at about +100 ppm for 30 ns
  after release and then at a steady +31 ppm, so the enable found 7.5 ps of error where 20 were meant,
  with a frequency step beside it. The last open run is 45 ns long and reads its frequency over its last
  30 ns, where the mean of vctrl still sat 6 mV above C1. The estimate takes vctrl to C1's voltage at
  45 ns (0.6435 V) by the loop's own gain. In the closed run, read in 20 ns windows before the enable,
  vctrl falls to 0.6447 V by 100 ns and stays there to 200 ns, with the oscillator at +39 to +44 ppm:
  vctrl holds 1.2 mV above where C1 stood, about +50 ppm at fast's gain. Whether a current holds vctrl
  above C1 or the estimate's end point is wrong is not read yet. The slow corner's offset (−53 ppm here,
  −56 before) has the same open question. lock_corners stays pending with these figures.
- The logic bench's case parked_helper_up failed with the typical parameters refitted to that R: "no
  falling edge leaves room to place the park". The bench took the first falling edge whose next divided
  edge was 0.5 ns away, but the reference edge that it then moves to meet that divided edge lies the
  replica's delay and the PFD error before it, and here that fell before the preset. The bench now asks
  for that room too, and every case passes with the refitted and the earlier parameters (logic bench,
  typical, 2026-12-24).
- The CI run on a clean clone of 7bbdff9 (started at 16:28 on 2026-12-24, the filter's R at 11.4 kΩ)
  repeated every figure of the single-bench runs above and took 92 minutes (spec check 80.5, fault
  reruns 10.4) against 90. The settling bench now yields the cores to the loop bench's preparation
  (niceness 3, ten_cycles 5), and the fast loop's closed run started 23 minutes into the spec check,
  against 26 to 30 before, but that run alone took 3,448 CPU s, so the fast loop bench took 4,635 CPU s
  against its budget of 4,500. ``ci_time`` stays on the pending list; the cost of the whole loop a
  simulated ns is what is left to cut.
- The CI run on a clean clone of 7bc67b2 (started at 07:21 on 2026-12-25) took 85.7 minutes (spec check
  72.1, fault reruns 12.3) and ended SIGNOFF OPEN with exit 0. The whole loop's closed runs cost 2,012,
  1,818 and 2,491 CPU s at typical, slow and fast, against 2,868 to 3,536 before the sampler buffer's
  current-source loads and the oscillator's 4 kΩ gate bias. Which of the two saved the time is not read.
  The fast loop bench took 3,610 CPU s against its 4,500, and ``ci_time`` has left the pending list.
