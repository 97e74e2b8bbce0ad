Design notes
============

Each note is a failure met while designing the first loop, with its cause and the fix. Figures are from
schematic simulations of the named bench.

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
