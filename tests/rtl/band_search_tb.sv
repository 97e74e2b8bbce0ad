// Self-checking testbench of the band search over tables of band frequencies.
`timescale 1ps / 1fs

module band_search_tb;

    import pll_control_pkg::*;

    logic                   reference = 1'b0;
    logic                   reset_n;
    logic                   start = 1'b0;
    logic                   gate;
    logic                   divided;
    logic [3:0]             state;
    logic                   divided_reset_n;
    logic [WRAP_WIDTH-1:0]  wraps_gray;
    logic [WRAP_WIDTH-1:0]  wraps_gray_synchronised;
    logic [WRAP_WIDTH-1:0]  wraps;
    logic [3:0]             state_synchronised;
    logic                   ready;
    logic                   count_start, count_done, count_stopped, count_running;
    logic [COUNT_WIDTH-1:0] count;
    logic [3:0]             band;
    logic                   done, failed;
    logic [2:0]             cause;
    logic [COUNT_WIDTH-1:0] kept_count;

    real band_hz [16];
    int  failures = 0;
    int  windows;

    always #5000 reference = ~reference;

    // OSCILLATOR, DIVIDER AND COUNT
    divider_stand_in divider (.gate(gate), .divided(divided), .state(state));
    reset_synchroniser divided_reset (.clock(divided), .reset_n(reset_n), .synchronised_n(divided_reset_n));
    wrap_counter wrap_count (.divided(divided), .reset_n(divided_reset_n), .wraps_gray(wraps_gray));
    synchroniser #(.WIDTH(WRAP_WIDTH + 5)) crossing (
        .clock(reference), .reset_n(reset_n),
        .in({wraps_gray, state, divided_reset_n}),
        .out({wraps_gray_synchronised, state_synchronised, ready}));
    assign wraps = gray_to_binary(wraps_gray_synchronised);

    window_count counter (
        .reference(reference), .reset_n(reset_n), .start(count_start), .ready(ready),
        .state(state_synchronised), .wraps(wraps), .gate(gate), .done(count_done),
        .stopped(count_stopped), .running(count_running), .count(count));

    band_search dut (
        .reference(reference), .reset_n(reset_n), .start(start), .abort(1'b0),
        .count_start(count_start), .count_done(count_done), .count_stopped(count_stopped),
        .count_running(count_running), .count(count), .band(band), .done(done), .failed(failed),
        .cause(cause), .kept_count(kept_count));

    always @(band) divider.oscillator_hz = band_hz[band];
    always @(posedge reference) if (count_start) windows++;

    // CHECKS
    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    function automatic real ideal_count(input int code);
        return band_hz[code] * 160.0e-9;
    endfunction

    function automatic real distance(input real value);
        return value > 512.0 ? value - 512.0 : 512.0 - value;
    endfunction

    // The search must keep a band whose ideal count is within one count of the nearest.
    task automatic search(input string label, input bit expect_fail, input logic [2:0] expect_cause);
        int   cycles = 0;
        real  best = 1.0e9;
        windows = 0;
        divider.oscillator_hz = band_hz[band];
        @(posedge reference);
        start <= 1'b1;
        @(posedge reference);
        start <= 1'b0;
        #1;
        while (!done && cycles < 1000) begin
            @(posedge reference);
            #1;
            cycles++;
        end
        check(done === 1'b1, {label, ": search never ended"});
        check(failed === expect_fail, $sformatf("%s: failed = %b", label, failed));
        if (expect_fail) check(cause === expect_cause, $sformatf("%s: cause %0d, expected %0d", label, cause, expect_cause));
        if (!expect_fail || expect_cause == CAUSE_RANGE) begin
            for (int code = 0; code < 16; code++) if (distance(ideal_count(code)) < best) best = distance(ideal_count(code));
            check(distance(ideal_count(band)) <= best + 1.0,
                  $sformatf("%s: kept band %0d at %0.1f counts, the nearest is %0.1f off", label, band,
                            ideal_count(band), best));
            check(kept_count >= $rtoi(ideal_count(band)) - 1 && kept_count <= $rtoi(ideal_count(band)) + 1,
                  $sformatf("%s: kept count %0d, ideal %0.1f", label, kept_count, ideal_count(band)));
            check(windows == (band >= 4'd14 && ideal_count(15) < 512.0 ? 5 : 6),
                  $sformatf("%s: %0d count windows", label, windows));
        end
        check(cycles < 6 * 48, $sformatf("%s: search took %0d cycles", label, cycles));
    endtask

    task automatic linear_bands(input real lowest_hz, input real step_hz);
        for (int code = 0; code < 16; code++) band_hz[code] = lowest_hz + code * step_hz;
    endtask

    initial begin
        #1 reset_n = 1'b0;
        linear_bands(2.94e9, 36.7e6);
        #20000 reset_n = 1'b1;

        // The divided domain leaves its reset before the first search, as in the bias wait.
        force gate = 1'b1;
        #200000;
        release gate;

        // TYPICAL COVERAGE
        search("typical bands", 1'b0, CAUSE_NONE);
        check(band === 4'd7, $sformatf("typical bands: band %0d, expected 7", band));

        // TARGET AT EVERY BAND, AT ITS CENTRE AND AT ITS EDGE
        for (int k = 0; k < 16; k++) begin
            for (int code = 0; code < 16; code++) band_hz[code] = 3.2e9 * (1.0 + 0.0105 * (code - k));
            search($sformatf("centre of band %0d", k), 1'b0, CAUSE_NONE);
            check(band === 4'(k), $sformatf("centre of band %0d: kept band %0d", k, band));
            for (int code = 0; code < 16; code++) band_hz[code] = 3.2e9 * (1.0 + 0.0105 * (code - k) - 0.0052);
            search($sformatf("upper edge of band %0d", k), 1'b0, CAUSE_NONE);
        end

        // COUNTS AT THE DECISION THRESHOLD
        // 511, 512 and 513 counts in band 9, with 1 % steps either side.
        for (int offset = -1; offset <= 1; offset++) begin
            for (int code = 0; code < 16; code++) band_hz[code] = (512.0 + offset) / 160.0e-9 * (1.0 + 0.01 * (code - 9));
            search($sformatf("band 9 at %0d counts", 512 + offset), 1'b0, CAUSE_NONE);
            check(band === 4'd9, $sformatf("band 9 at %0d counts: kept band %0d", 512 + offset, band));
        end

        // OUT OF RANGE BOTH WAYS
        linear_bands(2.60e9, 20.0e6);
        search("every band below the target", 1'b1, CAUSE_RANGE);
        check(band === 4'd15, $sformatf("every band below: band %0d, expected 15", band));
        linear_bands(3.40e9, 20.0e6);
        search("every band above the target", 1'b1, CAUSE_RANGE);
        check(band === 4'd0, $sformatf("every band above: band %0d, expected 0", band));

        // JUST BEYOND THE TOP BAND, LEFT TO THE HELPER
        linear_bands(2.80e9, 25.3e6);
        search("top band 0.6 % short", 1'b0, CAUSE_NONE);
        check(band === 4'd15, $sformatf("top band 0.6 %% short: band %0d", band));

        // OSCILLATOR STOPPED
        linear_bands(2.94e9, 36.7e6);
        divider.running = 1'b0;
        search("oscillator stopped", 1'b1, CAUSE_STOPPED);
        check(windows == 1, $sformatf("oscillator stopped: %0d windows, the search must end at the first", windows));
        divider.running = 1'b1;

        // GATE THAT NEVER SHUTS
        divider.gate_stuck = 1'b1;
        search("gate stuck open", 1'b1, CAUSE_RUNNING);
        divider.gate_stuck = 1'b0;

        $display("failures = %0d", failures);
        $display("testbench finished");
        $finish;
    end

endmodule
