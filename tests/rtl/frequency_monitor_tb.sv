// Self-checking testbench of the frequency monitor: flag latency, false flags and limits.
`timescale 1ps / 1fs

module frequency_monitor_tb;

    import pll_control_pkg::*;

    logic                  reference = 1'b0;
    logic                  reset_n;
    logic                  enable = 1'b0;
    logic                  divided;
    logic [3:0]            state;
    logic                  divided_reset_n;
    logic [WRAP_WIDTH-1:0] wraps_gray;
    logic [WRAP_WIDTH-1:0] wraps_gray_synchronised;
    logic [WRAP_WIDTH-1:0] wraps;
    logic                  flag;

    int failures = 0;
    int worst_latency = 0;
    int best_latency = 1 << 30;

    always #5000 reference = ~reference;

    divider_stand_in divider (.gate(1'b1), .divided(divided), .state(state));
    reset_synchroniser divided_reset (.clock(divided), .reset_n(reset_n), .synchronised_n(divided_reset_n));
    wrap_counter wrap_count (.divided(divided), .reset_n(divided_reset_n), .wraps_gray(wraps_gray));
    synchroniser #(.WIDTH(WRAP_WIDTH)) crossing (
        .clock(reference), .reset_n(reset_n), .in(wraps_gray), .out(wraps_gray_synchronised));
    assign wraps = gray_to_binary(wraps_gray_synchronised);

    frequency_monitor dut (.reference(reference), .reset_n(reset_n), .enable(enable), .wraps(wraps), .flag(flag));

    // CHECKS
    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge reference);
        #1;
    endtask

    // Flags raised over a number of reference cycles.
    task automatic count_flags(input int length, output int flags);
        flags = 0;
        repeat (length) begin
            @(posedge reference);
            #1;
            if (flag) flags++;
        end
    endtask

    // Reference cycles from now to the first flag, or -1.
    task automatic latency(input int limit, output int result);
        result = -1;
        for (int cycle = 1; cycle <= limit && result < 0; cycle++) begin
            @(posedge reference);
            #1;
            if (flag) result = cycle;
        end
    endtask

    task automatic restart_monitor(input real oscillator_hz);
        enable = 1'b0;
        divider.oscillator_hz = oscillator_hz;
        cycles(4);
        enable = 1'b1;
    endtask

    // A step at a given phase of the 128-cycle evaluation, after a given time in lock.
    task automatic step(input real fraction, input int settled, input string label);
        int result;
        restart_monitor(3.2e9);
        cycles(settled);
        #1234;
        divider.oscillator_hz = 3.2e9 * (1.0 + fraction);
        latency(2048, result);
        check(result > 0 && result <= 1024, $sformatf("%s: flagged after %0d cycles", label, result));
        if (result > 0) begin
            if (result > worst_latency) worst_latency = result;
            if (result < best_latency) best_latency = result;
        end
    endtask

    initial begin
        int flags;

        #1 reset_n = 1'b0;
        #20000 reset_n = 1'b1;
        cycles(10);

        // IN LOCK AT EVERY PHASE OF THE DIVIDED EDGE
        // The divided edge is moved around the reference edge, where the synchroniser sees it.
        for (int phase = 0; phase < 6; phase++) begin
            divider.running = 1'b0;
            cycles(2);
            #(phase == 0 ? 0 : phase == 1 ? 1 : phase == 2 ? 300 : phase == 3 ? 4990 : phase == 4 ? 9700 : 9999);
            divider.running = 1'b1;
            restart_monitor(3.2e9);
            count_flags(phase == 0 ? 20000 : 3000, flags);
            check(flags == 0, $sformatf("in lock, divided edge phase %0d: %0d false flags", phase, flags));
        end

        // 0.5 % STEPS AT EVERY PHASE OF THE EVALUATION
        for (int offset = 0; offset < 128; offset += 8) begin
            step(+0.005, 1100 + offset, $sformatf("+0.5 %% step %0d cycles into the interval", offset));
            step(-0.005, 1100 + offset, $sformatf("-0.5 %% step %0d cycles into the interval", offset));
        end

        // STEPS SOON AFTER THE MONITOR STARTS
        for (int settled = 0; settled < 1024; settled += 100) begin
            step(+0.005, settled, $sformatf("+0.5 %% step %0d cycles after the start", settled));
            step(-0.005, settled, $sformatf("-0.5 %% step %0d cycles after the start", settled));
        end

        // More than 3 counts need 600 cycles of a 0.5 % step, so an earlier flag means a lower
        // limit or a shorter window.
        check(best_latency >= 600, $sformatf("a 0.5 %% step was flagged after only %0d cycles", best_latency));

        // LIMIT
        restart_monitor(3.2e9 * 1.002);
        count_flags(4096, flags);
        check(flags == 0, $sformatf("+0.2 %%: %0d flags", flags));
        restart_monitor(3.2e9 * 0.998);
        count_flags(4096, flags);
        check(flags == 0, $sformatf("-0.2 %%: %0d flags", flags));
        restart_monitor(3.2e9 * 1.0045);
        cycles(1100);
        count_flags(1024, flags);
        check(flags == 8, $sformatf("+0.45 %%: %0d flags in 8 evaluations", flags));
        restart_monitor(3.2e9 * 0.9955);
        cycles(1100);
        count_flags(1024, flags);
        check(flags == 8, $sformatf("-0.45 %%: %0d flags in 8 evaluations", flags));

        // DIVIDED CLOCK STOPPED
        restart_monitor(3.2e9);
        cycles(1100);
        divider.running = 1'b0;
        latency(300, flags);
        check(flags > 0 && flags <= 131, $sformatf("stopped divided clock flagged after %0d cycles", flags));
        divider.running = 1'b1;

        // DISABLED
        enable = 1'b0;
        divider.oscillator_hz = 3.2e9 * 1.05;
        count_flags(2048, flags);
        check(flags == 0, $sformatf("disabled monitor raised %0d flags", flags));

        $display("flag latency %0d to %0d reference cycles", best_latency, worst_latency);
        $display("failures = %0d", failures);
        $display("testbench finished");
        $finish;
    end

endmodule
