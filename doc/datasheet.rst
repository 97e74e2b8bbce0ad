Datasheet: 3.2 GHz sub-sampling PLL
===================================

The macro multiplies a 100 MHz reference by 32 and drives a 3.2 GHz differential clock into the
LPDDR5-6400 PHY. It runs from one 1.2 V ±5 % supply over a junction range of −40 to 105 °C. This
release is the first loop: every analog block is a transistor schematic, no block is drawn, and the
sequencer with its band search, the register block and the frequency counter are not built. The band
code and the enables are therefore pins of the macro for now.

Operation
---------

After ``bias_enable`` rises, the bias, the tank and the sampler buffers settle within about 150 ns
(schematic, loop bench at typical). The band is chosen so that 3.2 GHz falls near the middle of the
usable vctrl range (0.30 V to vdd − 0.30 V). With ``precharge`` high the loop filter holds vctrl at
vmid.

The frequency-locked helper is enabled first (``fll_enable``). Its discriminator passes only the part
of a PFD pulse longer than the dead zone, so the helper falls silent once the phase error is inside the
sampler's correct-sign range of ±156 ps. The hand-over logic enables the SSPD pump after 16 reference
cycles with no discriminator output, and turns it off at the first output. In lock the SSPD alone
holds the phase, and the divider only feeds the helper.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.2 V ±5 %
   * - ref_in
     - in
     - 100 MHz CMOS reference
   * - band3 to band0
     - in
     - capacitor bank code, 16 bands of about 1 % each
   * - bias_enable
     - in
     - powers the bias and every block fed from it
   * - fll_enable
     - in
     - enables the helper's charge pump (from the hand-over logic)
   * - sspd_enable
     - in
     - enables the SSPD pump (from the hand-over logic)
   * - precharge
     - in
     - holds vctrl and C1 at vmid
   * - gate
     - in
     - clock gate of the divide-by-16, for counting during the band search
   * - lol_clear, activity_clear
     - in
     - clear the loss-of-lock and activity flops while the reference is low
   * - out_enable
     - in
     - enables the output buffer
   * - clk_out_p, clk_out_n
     - out
     - 3.2 GHz CML clock into 200 fF a side
   * - lol
     - out
     - loss of lock: set by any discriminator output beyond the shorter threshold
   * - activity
     - out
     - set by any helper pump output; read by the hand-over logic
   * - divided, state3 to state0
     - out
     - 100 MHz divided clock and the divide-by-16 state
   * - vctrl
     - analog
     - control voltage, for test

Performance
-----------

Figures are from schematic simulations in ngspice 45 at the typical corner (tt, 1.2 V, 27 °C) unless
a corner is named. The README's table names the run of each figure, and ``signoff/pending`` lists what
is not met or not measured yet.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - parameter
     - limit
     - first loop
   * - output range covered, every corner
     - 3.12 to 3.28 GHz
     - 2.80 to 3.67 GHz over the corners (vco bench)
   * - band overlap, every corner
     - at least 30 % of a step
     - 108 % at the slow corner (vco bench)
   * - K_VCO in the locking band
     - none
     - 96 to 186 MHz/V (vco bench)
   * - dead-zone half-width, every corner
     - 40 to 130 ps
     - 69.5 to 94.3 ps (discriminator bench)
   * - power at typical
     - at most 36 mW
     - see the README's table (loop bench)
   * - integrated jitter, 10 kHz to 50 MHz
     - at most 1.5 ps rms
     - not measured yet; the noise budget is not built
   * - reference spur
     - at most −40 dBc
     - not measured yet; the spur bench is not built
   * - loop bandwidth and peaking
     - 2 to 5 MHz, at most 1.5 dB
     - not measured yet; the loop model is not built
   * - lock from cold start
     - at most 20 µs
     - not measured yet; the band search is not built

Current by block
----------------

From the block benches at typical, each with its real load (schematic):

.. list-table::
   :header-rows: 1

   * - block
     - power, mW
   * - output_buffer
     - 7.6
   * - vco_core
     - 5.1
   * - sampler_buffer, two (sampler and divider replica)
     - 3.2
   * - cml_divider and cml_to_cmos
     - 1.1
   * - ref_buffer
     - 0.8
   * - bias
     - 0.6
   * - tspc_divider
     - 0.2
   * - sspd
     - 0.2
