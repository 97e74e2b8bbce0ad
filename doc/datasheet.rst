Datasheet: 3.2 GHz sub-sampling PLL
===================================

The macro multiplies a 100 MHz reference by 32 and drives a 3.2 GHz differential clock into the
LPDDR5-6400 PHY. It runs from one 1.2 V ±5 % supply over a junction range of −40 to 105 °C. In lock a
sub-sampling phase detector alone holds the phase, and a frequency-locked helper with a 16-band search
brings the oscillator into its capture range. Control logic on the reference clock sequences start-up,
calibrates the band, hands the loop over, declares lock and watches the frequency. Every analog block is a
transistor schematic in this release, and no block is drawn yet.

Operation
---------

After reset the logic holds the bias off, both pumps off and vctrl at vmid. With ``CONTROL.enable`` set
(its reset value) it starts by itself, and no bus access is needed.

.. list-table::
   :header-rows: 1
   :widths: 8 14 78

   * - state
     - name
     - what happens
   * - 0
     - OFF
     - reset, or enable low: bias off, precharge on, pumps off, clock gate shut, output off
   * - 1
     - BIAS
     - bias on, gate open; waits at least 100 reference cycles and until the divided clock has run 16
       cycles, at most 300 cycles
   * - 2
     - SEARCH
     - vctrl held at vmid; four binary decisions on the band, then the nearer of two neighbours, each from
       a gated count of 16 × wraps + end state − start state over 32 reference cycles
   * - 3
     - ACQUIRE
     - helper on (its pump runs in this state only); the SSPD pump is enabled after 16 cycles with no
       activity and turned off at the next
   * - 4
     - RELEASE
     - after 500 helper cycles still active, the SSPD alone for 64 cycles, in the band found or forced
       and after a loss of lock, never in a stepped band
   * - 5
     - STEP
     - one band towards the kept count's sign, at most two steps, then back to ACQUIRE
   * - 6
     - LOCKED
     - after 256 cycles with no activity, no loss of lock and the SSPD on; the helper's pump is off;
       activity or loss of lock returns to ACQUIRE
   * - 7
     - FAIL
     - ``cal_fail`` with its cause; pumps off, vctrl held, output off

``out_enable`` rises at the first lock and stays up through a re-acquisition. In LOCKED the frequency
monitor counts the divided clock over a sliding 1024-cycle window, evaluated every 128 cycles, and sets
``frequency_error`` beyond 0.3 %. It keeps running after a loss of lock and after ``cal_fail``. The
watchdog on the divided clock does not set ``reference_lost`` when the reference stops, and does not
turn the pumps off. The sampler buffers' tail bias is refreshed by the sample clock, so the divided
clock stops with the reference before the watchdog has counted its 32 cycles (schematic, typical
corner). Only the logic bench's real-number models set it. Manual mode (``CONTROL.manual``) holds the
sequencer and applies the band written to ``BAND``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.2 V ±5 %
   * - ref_in
     - in
     - 100 MHz CMOS reference; also the register port's clock
   * - reset_n
     - in
     - asynchronous reset, released through a synchroniser in each clock domain
   * - psel, penable, pwrite, paddr[3:0], pwdata[31:0]
     - in
     - APB-style register port on the reference clock
   * - prdata[31:0], pready, pslverr
     - out
     - read data, always ready, error on a reserved bit, a band out of range or a write to COUNT
   * - clk_out_p, clk_out_n
     - out
     - 3.2 GHz CML clock into 200 fF a side
   * - locked, cal_fail, frequency_error, reference_lost
     - out
     - status, as in STATUS (reference_lost is not set on a stopped reference, see Operation)
   * - vctrl
     - analog
     - control voltage, for test

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 14 8 26 52

   * - register
     - offset
     - bits
     - function
   * - CONTROL
     - 0x0
     - 0 enable (reset 1), 1 manual, 2 restart, 3 self-test enable (reset 1)
     - start, manual band, restart of the sequence, frequency monitor
   * - BAND
     - 0x4
     - 3:0 band (reset 8), 9:8 pump_gain (reset 2)
     - band in manual mode; pump_gain is held for the bandwidth modes and drives no circuit in this
       release
   * - STATUS
     - 0x8
     - 0 locked, 1 lock_lost (W1C), 2 frequency_error (W1C), 3 cal_fail, 6:4 cause, 11:8 state,
       12 bus_error (W1C), 13 reference_lost (W1C, not set on a stopped reference, see Operation)
     - cause 1 divided clock stopped, 2 counts still moving, 3 range cannot reach 3.2 GHz, 4 helper still
       active after the band steps
   * - COUNT
     - 0xC
     - 11:0 count, 15:12 band
     - last count of the band search and its band, read only

Performance
-----------

Figures are from schematic simulations in ngspice 45, and from the loop model fed by block benches, at
the typical corner (tt, 1.2 V, 27 °C) unless a corner is named. The README's table names the run of each
figure, and ``signoff/pending`` lists what is not met or not measured yet.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - parameter
     - limit
     - this release
   * - output range covered, every corner
     - 3.12 to 3.28 GHz
     - 2.81 to 3.68 GHz over the corners (vco bench)
   * - band overlap, every corner
     - at least 30 % of a step
     - 119 % at the slow corner (vco bench)
   * - K_VCO in the locking band
     - none
     - 122.7, 158.5 and 157.4 MHz/V at typical, slow and fast, from a 10 mV vctrl step at the lock point
       (model bench)
   * - dead-zone half-width, every corner
     - 40 to 130 ps
     - 73.1 to 98.3 ps (discriminator bench)
   * - closed-loop bandwidth, every corner
     - 2 to 5 MHz
     - 3.13, 4.14 and 3.99 MHz at typical, slow and fast (model bench)
   * - closed-loop peaking, every corner
     - at most 1.5 dB
     - 0.64, 0.57 and 0.65 dB (model bench)
   * - lock from cold start, band search included
     - at most 20 µs
     - 10.73, 12.21 and 10.48 µs (model bench); 18.70 µs with one band step (logic bench)
   * - frequency error flagged
     - 0.5 % within 1024 cycles, no false flag
     - 909 cycles, no false flag over 20,000 cycles (model bench)
   * - power in lock at typical
     - at most 36 mW
     - 21.54 mW (loop bench)
   * - integrated jitter, 10 kHz to 50 MHz
     - at most 1.5 ps rms
     - not measured yet; the noise budget is not built
   * - reference spur
     - at most −40 dBc
     - not measured yet; the spur bench is not built
   * - lock on transistors
     - locked at every corner
     - met at every corner (drift +2.21, +0.01 and +1.65 ppm against the lock meter's 3, loop bench);
       ten reference cycles show the right count and sign at every corner (ten_cycles bench); see the
       README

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
