// Self-checking testbench of the control logic in closed loop with the real-number macro model.
`timescale 1ps / 1fs

module pll_bench;
    import analog_model_pkg::*;

    function automatic real now_seconds();
        return $realtime * 1e-12;
    endfunction

    localparam real REFERENCE_PERIOD = 10e-9;
    localparam real TARGET_FREQUENCY = 3.2e9;
    localparam int  DIVIDE_RATIO = 32;
    localparam real LOCK_LIMIT = 20e-6;             // the specification's lock time
    localparam int  FLAG_LIMIT = 1024;              // reference cycles
    localparam int  HOLD_CYCLES = 20000;
    localparam real PHASE_TOLERANCE = 3e-12;        // settled sampled phase about the SSPD's zero
    localparam int  COUNT_WINDOW = 32;              // reference cycles of a band-search count
    localparam real COUNT_TARGET_EDGES = 512.0;

    // REGISTERS
    localparam logic [3:0] STATUS = 4'h8;
    localparam logic [3:0] COUNT = 4'hC;
    localparam logic [2:0] CAUSE_STOPPED = 3'd1;
    localparam logic [2:0] CAUSE_RANGE = 3'd3;
    localparam logic [3:0] STATE_ACQUIRE = 4'd3;
    localparam logic [3:0] STATE_RELEASE = 4'd4;
    localparam logic [3:0] STATE_STEP = 4'd5;

    // REFERENCE
    // Rising edges follow each other by the period unless a case sets aligned_rise at a falling edge,
    // as the loop bench moves its first aligned edge. The next edge is taken 1 ps after the fall, so
    // that a case woken by the fall has set it. A case that sets reference_stopped holds the
    // reference at the level it has when its next edge is due.
    logic   reference = 1'b0;
    real    next_rise = 5e-9;
    real    last_rise = 0.0;
    real    aligned_rise = 0.0;
    bit     reference_stopped = 1'b0;

    always begin
        #((next_rise - now_seconds()) * 1e12);
        if (reference_stopped) begin
            wait (!reference_stopped);
            next_rise = now_seconds();
        end
        reference = 1'b1;
        last_rise = next_rise;
        #(REFERENCE_PERIOD / 2 * 1e12);
        if (reference_stopped) wait (!reference_stopped);
        reference = 1'b0;
        #1;
        next_rise = aligned_rise > now_seconds() ? aligned_rise : last_rise + REFERENCE_PERIOD;
        if (next_rise <= now_seconds()) next_rise = now_seconds() + REFERENCE_PERIOD / 2;
        aligned_rise = 0.0;
    end

    // LOGIC
    logic        reset_n = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [3:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        control_bias_enable;
    logic        control_precharge;
    logic        control_fll_enable;
    logic        control_sspd_enable;
    logic        control_gate;
    logic        control_lol_clear;
    logic        control_activity_clear;
    logic        control_out_enable;
    logic [3:0]  control_band;
    logic [1:0]  pump_gain;
    logic        locked;
    logic        cal_fail;
    logic        frequency_error;
    logic        reference_lost;

    logic        divided;
    logic        activity;
    logic        lol;
    logic        activity_returned;
    logic        lol_returned;
    logic        state3, state2, state1, state0;

    pll_control control (
        .reference, .reset_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .bias_enable (control_bias_enable), .precharge (control_precharge), .fll_enable (control_fll_enable),
        .sspd_enable (control_sspd_enable), .gate (control_gate), .lol_clear (control_lol_clear),
        .activity_clear (control_activity_clear), .out_enable (control_out_enable), .band (control_band),
        .pump_gain, .divided, .activity (activity_returned), .lol (lol_returned),
        .state ({state3, state2, state1, state0}), .locked, .cal_fail, .frequency_error, .reference_lost);

    // PRESET DRIVE
    // The phase-step case drives the macro as the transistor loop bench does: preset codes and the
    // hand-over module alone.
    logic        preset_mode = 1'b0;
    logic [3:0]  preset_band = '0;
    logic        helper_request = 1'b0;
    logic        handover_reset_n = 1'b1;
    logic        handover_fll_enable;
    logic        handover_sspd_enable;
    logic        handover_activity_clear;
    logic        handover_lol_clear;

    sspd_handover handover (
        .reference, .reset_n (handover_reset_n), .activity (activity_returned), .lol (lol_returned),
        .helper_enable_request (helper_request),
        .fll_enable (handover_fll_enable), .sspd_enable (handover_sspd_enable),
        .activity_clear (handover_activity_clear), .lol_clear (handover_lol_clear));

    // MACRO
    logic       bias_enable;
    logic       precharge;
    logic       fll_enable;
    logic       sspd_enable;
    logic       gate;
    logic       lol_clear_sent;
    logic       activity_clear_sent;
    logic       lol_clear;
    logic       activity_clear;
    logic       out_enable;
    logic [3:0] band;
    logic       clk_out_p;
    logic       clk_out_n;
    real        vctrl;

    assign bias_enable = preset_mode ? 1'b1 : control_bias_enable;
    assign precharge = preset_mode ? 1'b0 : control_precharge;
    assign fll_enable = preset_mode ? handover_fll_enable : control_fll_enable;
    assign sspd_enable = preset_mode ? handover_sspd_enable : control_sspd_enable;
    assign gate = preset_mode ? 1'b1 : control_gate;
    assign lol_clear_sent = preset_mode ? handover_lol_clear : control_lol_clear;
    assign activity_clear_sent = preset_mode ? handover_activity_clear : control_activity_clear;
    assign out_enable = preset_mode ? 1'b1 : control_out_enable;
    assign band = preset_mode ? preset_band : control_band;

    // PORT DELAYS
    // The clears reach the macro clear_delay after the logic drives them, and the flops' outputs reach
    // the logic flag_delay after they change, each edge on its own as on a wire. Both are zero, and
    // the ports wired straight through, unless a case sets them.
    real  clear_delay = 0.0;
    real  flag_delay = 0.0;
    logic activity_clear_late;
    logic lol_clear_late;
    logic activity_late;
    logic lol_late;

    always @(activity_clear_sent) activity_clear_late <= #(clear_delay * 1e12) activity_clear_sent;
    always @(lol_clear_sent) lol_clear_late <= #(clear_delay * 1e12) lol_clear_sent;
    always @(activity) activity_late <= #(flag_delay * 1e12) activity;
    always @(lol) lol_late <= #(flag_delay * 1e12) lol;

    assign activity_clear = clear_delay == 0.0 ? activity_clear_sent : activity_clear_late;
    assign lol_clear = clear_delay == 0.0 ? lol_clear_sent : lol_clear_late;
    assign activity_returned = flag_delay == 0.0 ? activity : activity_late;
    assign lol_returned = flag_delay == 0.0 ? lol : lol_late;

    pll_analog_model analog (
        .ref_in (reference), .band3 (band[3]), .band2 (band[2]), .band1 (band[1]), .band0 (band[0]),
        .bias_enable, .sspd_enable, .fll_enable, .precharge, .gate, .lol_clear, .activity_clear, .out_enable,
        .clk_out_p, .clk_out_n, .lol, .activity, .divided, .state3, .state2, .state1, .state0, .vctrl);

    // RESULTS
    string case_name;
    int    failures = 0;
    string reasons = "";

    task automatic fail(string what);
        failures++;
        if (reasons.len() < 400) reasons = {reasons, reasons.len() ? "; " : "", what};
        $display("FAIL at %0.3f us: %s", now_seconds() * 1e6, what);
    endtask

    function automatic real microseconds(real seconds);
        return seconds * 1e6;
    endfunction

    // OUTPUT CHECK
    // Once reset has been applied, every output of the logic must be known at every reference edge.
    bit reset_seen = 1'b0;
    bit unknown_reported = 1'b0;

    always @(posedge reference) begin
        // Icarus returns 1 from $isunknown of a concatenation, so the reduction XOR is used instead.
        if (reset_seen && !preset_mode && !unknown_reported &&
            ^{prdata, pready, pslverr, control_bias_enable, control_precharge, control_fll_enable,
              control_sspd_enable, control_gate, control_lol_clear, control_activity_clear,
              control_out_enable, control_band, pump_gain, locked, cal_fail, frequency_error,
              reference_lost} === 1'bx) begin
            unknown_reported = 1'b1;
            fail("an output of pll_control is unknown after reset");
        end
    end

    // OBSERVATION
    real    last_divided = 0.0;
    real    divided_phase = 0.0;          // oscillator phase at the last divided edge, cycles
    longint divided_edges = 0;
    longint tank_edges = 0;

    always @(posedge divided) begin
        divided_edges++;
        last_divided = now_seconds();
        divided_phase = analog.tank_phase + analog.tank_frequency * (last_divided - analog.tank_phase_time);
    end
    always @(posedge analog.tank) tank_edges++;

    // EVENTS
    // From events_from on, the phase-step case prints each divided edge with the oscillator cycles
    // since the one before it, each helper pulse and each change of the SSPD enable, which is what
    // the lock meter reads besides the sampled errors.
    real    events_from = -1.0;
    longint tank_edges_at_divided = 0;

    function automatic bit showing_events();
        return events_from >= 0.0 && now_seconds() >= events_from;
    endfunction

    always @(posedge divided) begin
        if (showing_events()) $display("divided %0.9e %0d", now_seconds(), tank_edges - tank_edges_at_divided);
        tank_edges_at_divided = tank_edges;
    end
    always @(posedge analog.up_out) if (showing_events()) $display("helper %0.9e up", now_seconds());
    always @(posedge analog.dn_out) if (showing_events()) $display("helper %0.9e down", now_seconds());
    always @(sspd_enable) if (showing_events()) $display("enable %0.9e %b", now_seconds(), sspd_enable);

    int releases_seen = 0;
    int steps_seen = 0;

    always @(control.sequence_state) begin
        if (control.sequence_state == STATE_RELEASE) releases_seen++;
        if (control.sequence_state == STATE_STEP) steps_seen++;
    end

    // BUS
    task automatic bus_read(logic [3:0] address, output logic [31:0] data);
        @(posedge reference);
        psel <= 1'b1;
        pwrite <= 1'b0;
        paddr <= address;
        @(posedge reference);
        penable <= 1'b1;
        @(posedge reference);
        data = prdata;
        psel <= 1'b0;
        penable <= 1'b0;
    endtask

    // WAITS
    // Every wait is bounded by a count of reference cycles, never by a run time.
    task automatic cycles(int count);
        repeat (count) @(posedge reference);
    endtask

    task automatic wait_for_lock(int limit, output bit found, output real lock_time);
        real start = now_seconds();
        found = 1'b0;
        lock_time = 0.0;
        for (int cycle = 0; cycle < limit && !found; cycle++) begin
            @(posedge reference);
            if (locked === 1'b1) begin
                found = 1'b1;
                lock_time = now_seconds() - start;
            end
        end
    endtask

    task automatic reset_logic();
        reset_n = 1'b0;
        cycles(4);
        reset_seen = 1'b1;
        #1000 reset_n = 1'b1;
    endtask

    // MODEL QUERIES
    function automatic real band_frequency(int code, real control);
        return analog.oscillator.tuned(code, control);
    endfunction

    // The band whose frequency at vmid is nearest 3.2 GHz.
    function automatic int nearest_band();
        real vmid = model_parameter("vmid");
        int best = 0;
        for (int code = 1; code < 16; code++)
            if (magnitude(band_frequency(code, vmid) - TARGET_FREQUENCY) <
                magnitude(band_frequency(best, vmid) - TARGET_FREQUENCY)) best = code;
        return best;
    endfunction

    // One count of a 32-cycle window is 6.25 MHz of oscillator frequency, and two counts are compared,
    // so a band within two counts of the nearest is as good a choice.
    function automatic bit band_acceptable(int code);
        real vmid = model_parameter("vmid");
        real count_step = 2.0 / (COUNT_WINDOW * REFERENCE_PERIOD);
        return magnitude(band_frequency(code, vmid) - TARGET_FREQUENCY)
               <= magnitude(band_frequency(nearest_band(), vmid) - TARGET_FREQUENCY) + 2.0 * count_step;
    endfunction

    function automatic real expected_count(int code);
        return band_frequency(code, model_parameter("vmid")) / 2.0 * COUNT_WINDOW * REFERENCE_PERIOD;
    endfunction

    // LOCK CHECK
    // Locked means the SSPD in control, the sampled crossing settled at the SSPD's zero and exactly
    // 32 oscillator cycles in each of the last 100 reference cycles.
    task automatic check_locked(string label);
        real    offset = model_parameter("sspd_offset");
        longint edges_before;
        real    error_low;
        real    error_high;
        edges_before = tank_edges;
        error_low = 1.0;
        error_high = -1.0;
        repeat (100) begin
            @(posedge reference);
            if (analog.sampled_error < error_low) error_low = analog.sampled_error;
            if (analog.sampled_error > error_high) error_high = analog.sampled_error;
        end
        if (tank_edges - edges_before != 100 * DIVIDE_RATIO)
            fail($sformatf("%s: %0d oscillator cycles in 100 reference cycles", label, tank_edges - edges_before));
        if (error_low < offset - PHASE_TOLERANCE || error_high > offset + PHASE_TOLERANCE)
            fail($sformatf("%s: sampled phase %0.1f to %0.1f ps, the SSPD's zero is %0.1f ps", label,
                           error_low * 1e12, error_high * 1e12, offset * 1e12));
        if (sspd_enable !== 1'b1) fail($sformatf("%s: the SSPD is off", label));
        if (locked !== 1'b1) fail($sformatf("%s: locked is low", label));
        if (out_enable !== 1'b1) fail($sformatf("%s: out_enable is low", label));
        if (cal_fail !== 1'b0) fail($sformatf("%s: cal_fail is set", label));
    endtask

    task automatic cold_start(string label, output bit found, output real lock_time);
        reset_logic();
        wait_for_lock($rtoi(2 * LOCK_LIMIT / REFERENCE_PERIOD), found, lock_time);
        if (!found) fail($sformatf("%s: no lock within %0.0f us", label, microseconds(2 * LOCK_LIMIT)));
        else if (lock_time > LOCK_LIMIT) fail($sformatf("%s: lock took %0.2f us", label, microseconds(lock_time)));
    endtask

    // CASE: COLD START
    task automatic case_cold_start();
        bit  found;
        real lock_time;
        cold_start("cold start", found, lock_time);
        if (!found) return;
        $display("lock_time_us = %0.4f", microseconds(lock_time));
        if (!band_acceptable(band))
            fail($sformatf("band %0d kept, band %0d is nearest 3.2 GHz", band, nearest_band()));
        cycles(1000);
        check_locked("1000 cycles after lock");
    endtask

    // CASE: BAND CENTRE
    // The case's parameters put 3.2 GHz at the centre of band 8, so the search must keep band 8 itself
    // and not a neighbour that a count could pass for it.
    localparam int CENTRE_BAND = 8;

    task automatic case_band_centre();
        bit  found;
        real lock_time;
        cold_start("band centre", found, lock_time);
        if (!found) return;
        if (band != CENTRE_BAND) fail($sformatf("band %0d kept, 3.2 GHz is at the centre of band %0d", band, CENTRE_BAND));
        cycles(1000);
        check_locked("1000 cycles after lock");
    endtask

    // CASE: FREQUENCY STEP
    // The oscillator is held 0.5 % off, which the loop cannot correct, at eight phases of the monitor's
    // 128-cycle evaluation grid once its window is full, alternately high and low.
    real forced_frequency;

    task automatic case_frequency_step();
        int  worst = 0;
        bit  found;
        real lock_time;
        for (int phase = 0; phase < 8; phase++) begin
            real step = phase % 2 == 0 ? 1.005 : 0.995;
            int  flagged = -1;
            cold_start($sformatf("frequency step %0d", phase), found, lock_time);
            if (!found) return;
            cycles(FLAG_LIMIT + 5 + 16 * phase);
            if (frequency_error !== 1'b0) fail($sformatf("frequency step %0d: flag before the step", phase));
            forced_frequency = TARGET_FREQUENCY * step;
            force analog.oscillator.frequency = forced_frequency;
            for (int cycle = 1; cycle <= 2 * FLAG_LIMIT && flagged < 0; cycle++) begin
                @(posedge reference);
                if (frequency_error === 1'b1) flagged = cycle;
            end
            release analog.oscillator.frequency;
            if (flagged < 0) begin
                fail($sformatf("frequency step %0d (%+0.1f %%): no flag within %0d cycles", phase,
                               (step - 1.0) * 100, 2 * FLAG_LIMIT));
                flagged = 2 * FLAG_LIMIT;
            end else if (flagged > FLAG_LIMIT) begin
                fail($sformatf("frequency step %0d (%+0.1f %%): flagged after %0d cycles", phase, (step - 1.0) * 100,
                               flagged));
            end
            $display("frequency step %0d (%+0.1f %%): flagged after %0d cycles", phase, (step - 1.0) * 100, flagged);
            if (flagged > worst) worst = flagged;
        end
        $display("flag_cycles = %0d", worst);
    endtask

    // CASE: FREQUENCY TOLERANCE
    // An error of 0.2 %, inside the monitor's 0.3 % even with a count of quantisation, must not be
    // flagged over a full window and its evaluation grid, high or low.
    localparam real TOLERATED_ERROR = 0.002;

    task automatic case_frequency_tolerance();
        bit  found;
        real lock_time;
        for (int side = 0; side < 2; side++) begin
            real step = side == 0 ? 1.0 + TOLERATED_ERROR : 1.0 - TOLERATED_ERROR;
            cold_start($sformatf("frequency tolerance %0d", side), found, lock_time);
            if (!found) return;
            cycles(FLAG_LIMIT + 5);
            forced_frequency = TARGET_FREQUENCY * step;
            force analog.oscillator.frequency = forced_frequency;
            for (int cycle = 1; cycle <= FLAG_LIMIT + 256; cycle++) begin
                @(posedge reference);
                if (frequency_error === 1'b1) begin
                    fail($sformatf("an error of %+0.1f %% flagged after %0d cycles", (step - 1.0) * 100, cycle));
                    break;
                end
            end
            release analog.oscillator.frequency;
        end
    endtask

    // CASE: LOCK HOLD
    task automatic case_lock_hold();
        bit  found;
        real lock_time;
        int  flags = 0;
        real offset = model_parameter("sspd_offset");
        real error_low = 1.0;
        real error_high = -1.0;
        cold_start("lock hold", found, lock_time);
        if (!found) return;
        cycles(1000);
        for (int cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
            logic was_locked = locked;
            logic was_flagged = frequency_error;
            @(posedge reference);
            if (frequency_error === 1'b1 && was_flagged !== 1'b1) flags++;
            if (locked !== 1'b1 && was_locked === 1'b1) flags++;
            if (analog.sampled_error < error_low) error_low = analog.sampled_error;
            if (analog.sampled_error > error_high) error_high = analog.sampled_error;
        end
        $display("false_flags = %0d", flags);
        $display("sampled phase over %0d cycles: %0.2f to %0.2f ps", HOLD_CYCLES, error_low * 1e12, error_high * 1e12);
        if (flags != 0) fail($sformatf("%0d flags in %0d cycles of lock", flags, HOLD_CYCLES));
        if (error_low < offset - PHASE_TOLERANCE || error_high > offset + PHASE_TOLERANCE)
            fail("the sampled phase left the SSPD's zero while locked");
    endtask

    // CASE: CLEAR ROUND TRIP
    // The logic bench runs this case on a gate netlist of the logic in which every flop sits behind a
    // 0.5 ns clock tree and every gate fed by the reference port sees it at once. The clears' round trip
    // through the macro is swept from 0 to 1 ns, half of it on the way to the macro and half on the way
    // back. At each delay the loop must lock from cold, and a 1 ns step of the reference's phase either
    // way must turn the SSPD off and report the loss of lock before the loop locks again. With the
    // reference late, dn_out begins before the reference rises, so only its tail can set the flops.
    localparam real CLOCK_INSERTION = 0.5e-9;
    localparam int  ROUND_TRIP_POINTS = 5;
    localparam real ROUND_TRIP_SPACING = 0.25e-9;
    localparam real STEP_PHASE = 1e-9;
    localparam int  REPORT_LIMIT = 6;               // reference cycles from the stepped edge

    real insertion_seen;

    task automatic stepped_phase(string label, real step, output int worst);
        int  sspd_off = -1;
        int  lock_off = -1;
        bit  found;
        real lock_time;
        worst = 0;
        @(negedge reference);
        aligned_rise = last_rise + REFERENCE_PERIOD + step;
        for (int cycle = 1; cycle <= REPORT_LIMIT && (sspd_off < 0 || lock_off < 0); cycle++) begin
            @(posedge reference);
            if (sspd_off < 0 && sspd_enable === 1'b0) sspd_off = cycle;
            if (lock_off < 0 && locked === 1'b0) lock_off = cycle;
        end
        if (sspd_off < 0) fail($sformatf("%s: the SSPD still on %0d cycles after the step", label, REPORT_LIMIT));
        if (lock_off < 0) fail($sformatf("%s: locked still high %0d cycles after the step", label, REPORT_LIMIT));
        if (sspd_off < 0 || lock_off < 0) begin
            worst = REPORT_LIMIT + 1;
            return;
        end
        worst = sspd_off > lock_off ? sspd_off : lock_off;
        wait_for_lock($rtoi(LOCK_LIMIT / REFERENCE_PERIOD), found, lock_time);
        if (!found) begin
            fail($sformatf("%s: no lock within %0.0f us of the step", label, microseconds(LOCK_LIMIT)));
            return;
        end
        $display("%s: SSPD off after %0d cycles, lock lost after %0d, locked again after %0.2f us", label, sspd_off,
                 lock_off, microseconds(lock_time));
        check_locked($sformatf("%s: after lock", label));
    endtask

    task automatic case_clear_round_trip();
        int  worst = 0;
        bit  found;
        real lock_time;
        for (int point = 0; point < ROUND_TRIP_POINTS; point++) begin
            real   round_trip = point * ROUND_TRIP_SPACING;
            string label = $sformatf("round trip %0.2f ns", round_trip * 1e9);
            int    cycles_taken;
            clear_delay = round_trip / 2.0;
            flag_delay = round_trip / 2.0;

            // bias_enable is a flop on the rising edge, so its first rise shows the tree.
            insertion_seen = -1.0;
            fork
                begin
                    @(posedge control_bias_enable);
                    insertion_seen = now_seconds() - last_rise;
                end
            join_none
            cold_start(label, found, lock_time);
            if (magnitude(insertion_seen - CLOCK_INSERTION) > 1e-12) begin
                fail($sformatf("%s: bias_enable rose %0.3f ns after the reference, not behind a %0.1f ns clock tree",
                               label, insertion_seen * 1e9, CLOCK_INSERTION * 1e9));
                return;
            end
            if (!found) continue;
            $display("%s: locked after %0.2f us", label, microseconds(lock_time));
            cycles(200);

            stepped_phase({label, ", reference early"}, -STEP_PHASE, cycles_taken);
            if (cycles_taken > worst) worst = cycles_taken;
            cycles(200);
            stepped_phase({label, ", reference late"}, STEP_PHASE, cycles_taken);
            if (cycles_taken > worst) worst = cycles_taken;
        end
        clear_delay = 0.0;
        flag_delay = 0.0;
        $display("insertion_ns = %0.3f", insertion_seen * 1e9);
        $display("report_cycles = %0d", worst);
    endtask

    // CASE: CALIBRATION FAILURE
    // The case's parameters put every band off 3.2 GHz, so the logic must end in cal_fail with the
    // range as its cause, pumps off and vctrl held.
    task automatic case_calibration_fail();
        logic [31:0] status;
        bit          failed = 1'b0;
        reset_logic();
        for (int cycle = 0; cycle < 10000 && !failed; cycle++) begin
            @(posedge reference);
            failed = cal_fail === 1'b1;
            if (locked === 1'b1) begin
                fail("locked with no band reaching 3.2 GHz");
                break;
            end
        end
        if (!failed) begin
            fail("no cal_fail within 100 us");
            return;
        end
        $display("cal_fail after %0.2f us", microseconds(now_seconds()));
        bus_read(STATUS, status);
        if (status[3] !== 1'b1) fail("STATUS shows no cal_fail");
        if (status[6:4] !== CAUSE_RANGE)
            fail($sformatf("cause %0d, the range (%0d) was expected", status[6:4], CAUSE_RANGE));
        if (fll_enable !== 1'b0 || sspd_enable !== 1'b0) fail("a pump is still on after cal_fail");
        if (precharge !== 1'b1) fail("vctrl is not held after cal_fail");
        if (out_enable !== 1'b0) fail("the output is on after cal_fail");
    endtask

    // CASE: STOPPED CLOCK
    // The oscillator never starts, so the first count must time out into cal_fail with its cause.
    task automatic case_stopped_clock();
        logic [31:0] status;
        bit          failed = 1'b0;
        reset_logic();
        for (int cycle = 0; cycle < 1000 && !failed; cycle++) begin
            @(posedge reference);
            failed = cal_fail === 1'b1;
        end
        if (!failed) begin
            fail("no cal_fail within 1000 cycles with the oscillator stopped");
            return;
        end
        $display("cal_fail after %0.2f us", microseconds(now_seconds()));
        bus_read(STATUS, status);
        if (status[6:4] !== CAUSE_STOPPED)
            fail($sformatf("cause %0d, a stopped clock (%0d) was expected", status[6:4], CAUSE_STOPPED));
        if (fll_enable !== 1'b0 || sspd_enable !== 1'b0) fail("a pump is still on after cal_fail");
        if (tank_edges != 0) fail("the oscillator ran");
    endtask

    // CASE: CLOCK STOPPED IN LOCK
    // The oscillator stops in lock, and the divided clock with it.
    task automatic case_stopped_in_lock();
        logic [31:0] status;
        bit          found;
        bit          failed = 1'b0;
        real         lock_time;
        cold_start("stopped in lock", found, lock_time);
        if (!found) return;
        cycles(200);
        force analog.oscillator.frequency = 0.0;
        for (int cycle = 0; cycle < 1000 && !failed; cycle++) begin
            @(posedge reference);
            failed = cal_fail === 1'b1;
        end
        release analog.oscillator.frequency;
        if (!failed) begin
            fail("no cal_fail within 1000 cycles of the oscillator stopping");
            return;
        end
        bus_read(STATUS, status);
        if (status[6:4] !== CAUSE_STOPPED)
            fail($sformatf("cause %0d, a stopped clock (%0d) was expected", status[6:4], CAUSE_STOPPED));
        if (locked !== 1'b0) fail("locked stays high with the oscillator stopped");
    endtask

    // CASE: REFERENCE LOST IN LOCK
    // The reference stops in lock, once low and once high. The helper pump is off in lock, so C1 must
    // hold its lock value while the watchdog counts, and both pumps must be off once it trips. The
    // loop must lock again when the reference returns.
    localparam int  STOP_STEPS = 2000;              // 1 ns steps, 2 us with the reference stopped
    localparam int  LOST_LIMIT = 400;               // ns, 32 divided cycles and a heartbeat period
    localparam real C1_TOLERANCE = 2e-3;

    task automatic case_reference_lost_in_lock();
        bit  found;
        real lock_time;
        real worst_drift = 0.0;
        int  worst_lost = 0;
        cold_start("reference lost in lock", found, lock_time);
        if (!found) return;
        cycles(1000);
        for (int level = 0; level < 2; level++) begin
            string label = level == 0 ? "stopped low" : "stopped high";
            real   c1_lock;
            real   drift = 0.0;
            int    lost = -1;
            int    helper_on = 0;
            int    pumps_on = 0;
            if (level == 0) @(negedge reference);
            else @(posedge reference);
            analog.loop_filter.advance();
            c1_lock = analog.loop_filter.v1;
            reference_stopped = 1'b1;

            // The reference is stopped, so the wait counts steps of simulated time.
            for (int step = 1; step <= STOP_STEPS; step++) begin
                real moved;
                #1000;
                analog.loop_filter.advance();
                moved = magnitude(analog.loop_filter.v1 - c1_lock);
                if (moved > drift) drift = moved;
                if (fll_enable !== 1'b0) helper_on++;
                if (lost < 0 && reference_lost === 1'b1) lost = step;
                if (lost > 0 && sspd_enable !== 1'b0) pumps_on++;
            end
            $display("%s: reference_lost after %0d ns, C1 moved %0.3f mV from %0.4f V, vctrl %0.4f V", label, lost,
                     drift * 1e3, c1_lock, vctrl);
            if (lost < 0) fail($sformatf("%s: no reference_lost within %0d ns", label, STOP_STEPS));
            else if (lost > LOST_LIMIT) fail($sformatf("%s: reference_lost after %0d ns", label, lost));
            if (helper_on != 0) fail($sformatf("%s: the helper pump was on for %0d ns", label, helper_on));
            if (pumps_on != 0) fail($sformatf("%s: the SSPD pump was on for %0d ns after the trip", label, pumps_on));
            if (drift > C1_TOLERANCE) fail($sformatf("%s: C1 moved %0.1f mV", label, drift * 1e3));
            if (locked !== 1'b0 || reference_lost !== 1'b1)
                fail($sformatf("%s: locked %b and reference_lost %b at the end of the stop", label, locked,
                               reference_lost));
            if (drift > worst_drift) worst_drift = drift;
            if (lost > worst_lost) worst_lost = lost;

            reference_stopped = 1'b0;
            wait_for_lock($rtoi(LOCK_LIMIT / REFERENCE_PERIOD), found, lock_time);
            if (!found) begin
                fail($sformatf("%s: no lock within %0.0f us of the reference's return", label,
                               microseconds(LOCK_LIMIT)));
                return;
            end
            $display("%s: locked again %0.2f us after the reference returned", label, microseconds(lock_time));
            cycles(1000);
            check_locked($sformatf("%s: 1000 cycles after lock", label));
        end
        $display("lost_ns = %0d", worst_lost);
        $display("c1_drift_mv = %0.3f", worst_drift * 1e3);
    endtask

    // CASE: BAND STEP
    // The case's parameters leave the band found short of 3.2 GHz even with vctrl at the supply, so the
    // helper stays active, the SSPD runs alone once, the band steps up once and the loop locks.
    int stepped_band = -1;

    task automatic case_band_step();
        logic [31:0] count_register;
        bit          found;
        real         lock_time;
        if (stepped_band < 0) return;
        cold_start("band step", found, lock_time);
        if (!found) return;
        $display("lock_time_us = %0.4f", microseconds(lock_time));
        bus_read(COUNT, count_register);
        $display("band %0d found, count %0d, band %0d locked, %0d SSPD-alone trial, %0d band step",
                 count_register[15:12], count_register[11:0], band, releases_seen, steps_seen);
        if (count_register[15:12] != stepped_band)
            fail($sformatf("band %0d found, band %0d was put out of reach", count_register[15:12], stepped_band));
        if (band != stepped_band + 1) fail($sformatf("band %0d locked, band %0d was expected", band, stepped_band + 1));
        if (steps_seen != 1 || releases_seen != 1)
            fail($sformatf("%0d band steps and %0d SSPD-alone trials, one of each was expected", steps_seen,
                           releases_seen));
        cycles(1000);
        check_locked("1000 cycles after lock");
    endtask

    // CASE: EVERY DIVIDER STATE
    // The divider has no clear. Each search starts from one of the 32 states of the CML latch and the
    // TSPC stages, preset while reset holds the bias off, and its band and kept count are checked.
    task automatic case_divider_states();
        logic [31:0] count_register;
        for (int start = 0; start < 32; start++) begin
            bit searched = 1'b0;
            reset_n = 1'b0;
            cycles(4);
            reset_seen = 1'b1;
            analog.cml_divider.preset(start % 2);
            analog.tspc_divider.preset(start / 2);
            #1000 reset_n = 1'b1;
            for (int cycle = 0; cycle < 2000 && !searched; cycle++) begin
                @(posedge reference);
                searched = control.sequence_state == STATE_ACQUIRE;
                if (cal_fail === 1'b1) break;
            end
            if (!searched) begin
                fail($sformatf("start state %0d: the search did not end in the helper's acquisition", start));
                continue;
            end
            if (!band_acceptable(band))
                fail($sformatf("start state %0d: band %0d kept, band %0d is nearest", start, band, nearest_band()));
            bus_read(COUNT, count_register);
            $display("start state %0d: band %0d kept, count %0d for band %0d (%0.1f expected)", start, band,
                     count_register[11:0], count_register[15:12], expected_count(count_register[15:12]));
            if (magnitude(count_register[11:0] - expected_count(count_register[15:12])) > 1.0)
                fail($sformatf("start state %0d: count %0d for band %0d, %0.1f expected", start,
                               count_register[11:0], count_register[15:12], expected_count(count_register[15:12])));
        end
    endtask

    // CASE: PARKED HELPER
    // The loop is preset in acquisition as the helper leaves it (review of the first loop, F2):
    // 200 kHz off on C1, decaying with R C1, the PFD error 1 ps beyond the pump's dead-zone edge and a
    // steady leak pushing the same way. The helper then holds the phase at that edge with a runt every
    // cycle. The activity flop must ignore runts, so the SSPD comes after 16 quiet cycles once the runts
    // are short, well before the sequencer's 500-cycle way out. With the first loop's activity flop,
    // which fires on every runt, that way out (the SSPD alone for a while) must still bring lock.
    localparam real PARK_OFFSET = 200e3;
    localparam int  HANDOVER_LIMIT = 300;
    localparam int  WAY_OUT_LIMIT = 1000;

    task automatic case_parked_helper(int sign, int limit);
        int  code;
        bit  acquiring = 1'b0;
        bit  found;
        real lock_time;
        real target;
        real gain;
        real start_frequency;
        real fall;
        real phase_at_fall;
        real divided_edge;
        real wraps;
        real pfd_error;
        real room;                              // s from the falling edge to the divided edge, at least
        int  handover = -1;
        reset_logic();
        for (int cycle = 0; cycle < 2000 && !acquiring; cycle++) begin
            @(negedge reference);
            acquiring = control.sequence_state == STATE_ACQUIRE;
        end
        if (!acquiring) begin
            fail("the search did not end in the helper's acquisition");
            return;
        end

        // PRESET
        // Once the divider has run two edges in acquisition, the loop is preset at a falling edge whose
        // next divided edge is at least 0.5 ns away, and far enough that the reference edge moved to meet
        // it falls after the preset: the replica's delay and the PFD error, and 10 ps. The preset
        // overwrites whatever the helper has pumped so far, and the next reference edge is moved so that
        // this divided edge meets it at the wanted PFD error, the only divided edge between the preset
        // and it.
        begin
            longint seen = divided_edges;
            for (int cycle = 0; cycle < 8 && divided_edges < seen + 2; cycle++) @(negedge reference);
            if (divided_edges < seen + 2) begin
                fail("the divided clock does not run in acquisition");
                return;
            end
        end
        code = band;
        target = vctrl_for_target(code);
        gain = (band_frequency(code, target + 0.01) - band_frequency(code, target - 0.01)) / 0.02;
        start_frequency = band_frequency(code, target + sign * PARK_OFFSET / gain);
        pfd_error = sign > 0 ? -(model_parameter("dead_zone_down") + 1e-12) : model_parameter("dead_zone_up") + 1e-12;
        room = model_parameter("replica_delay") + pfd_error + 10e-12;
        if (room < 0.5e-9) room = 0.5e-9;
        for (int cycle = 0; cycle < 8; cycle++) begin
            @(negedge reference);
            fall = now_seconds();
            phase_at_fall = analog.tank_phase + analog.tank_frequency * (fall - analog.tank_phase_time);
            wraps = $ceil((phase_at_fall - divided_phase) / DIVIDE_RATIO);
            if ((divided_phase + DIVIDE_RATIO * wraps - phase_at_fall) / analog.tank_frequency > room) break;
        end
        analog.loop_filter.preset(target + sign * PARK_OFFSET / gain);
        analog.pfd.clear();
        divided_edge = fall + (divided_phase + DIVIDE_RATIO * wraps - phase_at_fall) / start_frequency;
        aligned_rise = divided_edge - pfd_error - model_parameter("replica_delay");
        if (aligned_rise < fall + 10e-12) begin
            fail("no falling edge leaves room to place the park");
            return;
        end
        $display("parked helper: band %0d, %+0.0f kHz, PFD error %0.1f ps, leak %0.0f pA", code, sign * PARK_OFFSET / 1e3,
                 pfd_error * 1e12, model_parameter("helper_leak") * 1e12);

        for (int cycle = 1; cycle <= limit && handover < 0; cycle++) begin
            @(posedge reference);
            if (sspd_enable === 1'b1) handover = cycle;
        end
        if (handover < 0) begin
            fail($sformatf("no hand-over to the SSPD within %0d cycles of the park", limit));
            return;
        end
        $display("hand-over after %0d cycles", handover);
        wait_for_lock(2000, found, lock_time);
        if (!found) begin
            fail("no lock within 2000 cycles of the hand-over");
            return;
        end
        cycles(1000);
        check_locked("1000 cycles after lock");
    endtask

    // CASE: PHASE STEP
    // Preset band and vctrl, a pre-roll with both pumps off, then the reference edge moved so that the
    // oscillator crosses phase_error after the sampling instant on the crossing whose divided edge
    // meets pfd_reference. The helper is released 2 ns after that edge.
    task automatic case_phase_step();
        int  code;
        real control_voltage;
        real phase_error = 60e-12;
        int  count = 120;
        real phase;
        real frequency;
        real wanted;
        real crossing;
        real clear_time;
        real sample_delay = model_parameter("sample_delay");
        real replica_delay = model_parameter("replica_delay");
        preset_mode = 1'b1;
        reset_n = 1'b0;
        if (!$value$plusargs("band=%d", code)) code = nearest_band();
        if (!$value$plusargs("vctrl=%f", control_voltage)) control_voltage = vctrl_for_target(code);
        void'($value$plusargs("phase_error=%f", phase_error));
        void'($value$plusargs("cycles=%d", count));
        preset_band = code;
        analog.loop_filter.preset(control_voltage);
        handover_reset_n = 1'b0;
        #1000 handover_reset_n = 1'b1;
        $display("phase step: band %0d, vctrl %0.4f V, %0.1f ps", code, control_voltage, phase_error * 1e12);

        // pre-roll: bias, oscillator and divider running, pumps off
        cycles($rtoi((model_parameter("bias_startup_time") + model_parameter("vco_startup_time")) / REFERENCE_PERIOD) + 20);
        @(negedge reference);
        frequency = analog.sampler_frequency;
        phase = analog.sampler_phase + frequency * (now_seconds() - analog.sampler_phase_time);
        wanted = last_divided - replica_delay + sample_delay;
        crossing = now_seconds() + ($floor(phase + frequency * (wanted - now_seconds()) + 0.5) - phase) / frequency;
        while (crossing - sample_delay - phase_error < now_seconds() + 2e-9) crossing += DIVIDE_RATIO / frequency;
        aligned_rise = crossing - sample_delay - phase_error;
        events_from = aligned_rise;
        $display("release %0.9e", aligned_rise);

        // The PFD is cleared 1 ns before the earlier edge of the aligned pair, as a .ic would, so that it
        // pairs the aligned edge with its own divided edge. Left as the pre-roll leaves it, it can hold a
        // pulse from the divided edge before, which then takes the aligned edge, and it reads the start a
        // whole reference period wrong from there on.
        clear_time = aligned_rise + replica_delay + (phase_error < 0.0 ? phase_error : 0.0) - 1e-9;
        if (clear_time <= now_seconds()) fail("no room to clear the PFD before the aligned edge");
        fork
            if (clear_time > now_seconds()) begin
                #((clear_time - now_seconds()) * 1e12);
                analog.pfd.clear();
            end
            begin
                #((aligned_rise + 2e-9 - now_seconds()) * 1e12);
                helper_request = 1'b1;
            end
        join_none

        // Every sampling instant from the aligned edge on, printed once the SSPD has taken its sample.
        for (int edge_count = 0; edge_count < 4; edge_count++) begin
            @(negedge analog.sample_clock);
            if (now_seconds() >= aligned_rise) break;
        end
        for (int cycle = 0; cycle < count; cycle++) begin
            real instant;
            if (cycle > 0) @(negedge analog.sample_clock);
            instant = now_seconds();
            #1;
            $display("sample %0.6e %0.6e", instant, analog.sampled_error);
        end
    endtask

    function automatic real vctrl_for_target(int code);
        real low = 0.0;
        real high = model_parameter("vdd");
        repeat (40) begin
            real middle = (low + high) / 2.0;
            if (band_frequency(code, middle) < TARGET_FREQUENCY) low = middle;
            else high = middle;
        end
        return (low + high) / 2.0;
    endfunction

    // START
    initial begin
        string file;
        int    start;
        if (!$value$plusargs("parameters=%s", file)) $fatal(1, "pll_bench: +parameters=FILE is required");
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "pll_bench: +case=NAME is required");
        load_parameters(file);
        if (!$value$plusargs("divider_state=%d", start)) start = 0;
        set_parameter("cml_divider_start", start % 2);
        set_parameter("tspc_divider_start", (start / 2) % 16);

        // CASE PARAMETERS
        if (case_name == "calibration_fail_low") scale_bands(0.90);
        else if (case_name == "calibration_fail_high") scale_bands(1.12);
        else if (case_name == "band_centre") scale_bands(TARGET_FREQUENCY / band_frequency_at_load(CENTRE_BAND));
        else if (case_name == "stopped_clock") set_parameter("vco_startup_time", 1.0);
        else if (case_name == "band_step") put_out_of_reach();
        else if (case_name == "parked_helper_up") set_parameter("helper_leak", -630e-12);
        else if (case_name == "parked_helper_down") set_parameter("helper_leak", 630e-12);
        else if (case_name == "parked_helper_runts") begin
            set_parameter("helper_leak", 630e-12);
            set_parameter("activity_threshold_up", model_parameter("dead_zone_up") + 0.01e-12);
            set_parameter("activity_threshold_down", model_parameter("dead_zone_down") + 0.01e-12);
        end
        parameters_ready = 1'b1;
        #1;
        check_unused();

        if (case_name == "cold_start") case_cold_start();
        else if (case_name == "band_centre") case_band_centre();
        else if (case_name == "frequency_step") case_frequency_step();
        else if (case_name == "frequency_tolerance") case_frequency_tolerance();
        else if (case_name == "lock_hold") case_lock_hold();
        else if (case_name == "clear_round_trip") case_clear_round_trip();
        else if (case_name == "calibration_fail_low" || case_name == "calibration_fail_high") case_calibration_fail();
        else if (case_name == "stopped_clock") case_stopped_clock();
        else if (case_name == "stopped_in_lock") case_stopped_in_lock();
        else if (case_name == "reference_lost_in_lock") case_reference_lost_in_lock();
        else if (case_name == "band_step") case_band_step();
        else if (case_name == "divider_states") case_divider_states();
        else if (case_name == "parked_helper_up") case_parked_helper(-1, HANDOVER_LIMIT);
        else if (case_name == "parked_helper_down") case_parked_helper(1, HANDOVER_LIMIT);
        else if (case_name == "parked_helper_runts") case_parked_helper(1, WAY_OUT_LIMIT);
        else if (case_name == "phase_step") case_phase_step();
        else fail($sformatf("no case %s", case_name));

        if (model_errors != 0) fail($sformatf("%0d model errors", model_errors));
        if (failures == 0) $display("case %s: pass", case_name);
        else $display("case %s: fail (%s)", case_name, reasons);
        $display("failures = %0d", failures);
        $finish;
    end

    // The loaded table's frequency of a band at vmid, before the models have read it.
    function automatic real band_frequency_at_load(int code);
        real vmid = model_parameter("vmid");
        int  points = $rtoi(model_parameter("vco_points"));
        int  segment = 0;
        real low;
        real high;
        while (segment < points - 2 && vmid > model_parameter($sformatf("vco_vctrl_%0d", segment + 1))) segment++;
        low = model_parameter($sformatf("vco_vctrl_%0d", segment));
        high = model_parameter($sformatf("vco_vctrl_%0d", segment + 1));
        return model_parameter($sformatf("vco_frequency_%0d_%0d", code, segment)) + (vmid - low)
               * (model_parameter($sformatf("vco_frequency_%0d_%0d", code, segment + 1))
                  - model_parameter($sformatf("vco_frequency_%0d_%0d", code, segment))) / (high - low);
    endfunction

    // The band nearest 3.2 GHz at vmid is flattened between its neighbours, below 3.2 GHz even where the
    // table is extrapolated to the supply, with its count at vmid below the target so that the band
    // steps up.
    task automatic put_out_of_reach();
        int  points = $rtoi(model_parameter("vco_points"));
        real vdd = model_parameter("vdd");
        real first = model_parameter("vco_vctrl_0");
        real last = model_parameter($sformatf("vco_vctrl_%0d", points - 1));
        real low;
        real high;
        int  code = 1;
        for (int other = 2; other < 15; other++)
            if (magnitude(band_frequency_at_load(other) - TARGET_FREQUENCY)
                < magnitude(band_frequency_at_load(code) - TARGET_FREQUENCY)) code = other;
        low = model_parameter($sformatf("vco_frequency_%0d_0", code + 1)) - 2e6;
        high = model_parameter($sformatf("vco_frequency_%0d_%0d", code - 1, points - 1)) + 0.5e6;
        if (high <= low || high + (high - low) * (vdd - last) / (last - first) >= TARGET_FREQUENCY
            || (low + high) / 2.0 / 2.0 * COUNT_WINDOW * REFERENCE_PERIOD > COUNT_TARGET_EDGES - 1.0) begin
            fail($sformatf("the table leaves no room to put band %0d out of reach", code));
            return;
        end
        for (int point = 0; point < points; point++)
            set_parameter($sformatf("vco_frequency_%0d_%0d", code, point), low + (high - low) * point / (points - 1));
        stepped_band = code;
    endtask

    // Every frequency of the oscillator table, scaled, so that no band reaches 3.2 GHz even with vctrl
    // at a rail.
    function automatic void scale_bands(real factor);
        int points = $rtoi(model_parameter("vco_points"));
        for (int code = 0; code < 16; code++)
            for (int point = 0; point < points; point++) begin
                string name = $sformatf("vco_frequency_%0d_%0d", code, point);
                set_parameter(name, model_parameter(name) * factor);
            end
    endfunction

endmodule
