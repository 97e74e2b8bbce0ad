// Self-checking testbench of the gated window count with the divided-clock domain.
`timescale 1ps / 1fs

module window_count_tb;

    import pll_control_pkg::*;

    logic                   reference = 1'b0;
    logic                   reset_n;
    logic                   start     = 1'b0;
    logic                   gate;
    logic                   divided;
    logic [3:0]             state;
    logic                   divided_reset_n;
    logic [WRAP_WIDTH-1:0]  wraps_gray;
    logic [WRAP_WIDTH-1:0]  wraps_gray_synchronised;
    logic [WRAP_WIDTH-1:0]  wraps;
    logic [3:0]             state_synchronised;
    logic                   ready;
    logic                   done, stopped, running;
    logic [COUNT_WIDTH-1:0] count;

    int failures = 0;

    always #5000 reference = ~reference;

    // DEVICE AND ITS DIVIDED-CLOCK DOMAIN
    divider_stand_in divider (.gate(gate), .divided(divided), .state(state));
    reset_synchroniser divided_reset (.clock(divided), .reset_n(reset_n), .synchronised_n(divided_reset_n));
    wrap_counter wrap_count (.divided(divided), .reset_n(divided_reset_n), .wraps_gray(wraps_gray));
    synchroniser #(.WIDTH(WRAP_WIDTH + 5)) crossing (
        .clock(reference), .reset_n(reset_n),
        .in({wraps_gray, state, divided_reset_n}),
        .out({wraps_gray_synchronised, state_synchronised, ready}));

    assign wraps = gray_to_binary(wraps_gray_synchronised);

    window_count dut (
        .reference(reference), .reset_n(reset_n), .start(start), .ready(ready),
        .state(state_synchronised), .wraps(wraps),
        .gate(gate), .done(done), .stopped(stopped), .running(running), .count(count));

    // GATE WIDTH
    int gate_cycles;
    always @(posedge reference) if (gate) gate_cycles++;

    // CHECKS
    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    task automatic measure(output int result, output logic timed_out_stopped, output logic timed_out_running,
                           output int cycles);
        @(posedge reference);
        start <= 1'b1;
        gate_cycles = 0;
        cycles = 0;
        @(posedge reference);
        start <= 1'b0;
        #1;
        while (!done && cycles < 200) begin
            @(posedge reference);
            #1;
            cycles++;
        end
        result = count;
        timed_out_stopped = stopped;
        timed_out_running = running;
    endtask

    task automatic expect_count(input real oscillator_hz, input int start_state, input string label);
        int   result, cycles, expected;
        logic s, r;
        divider.oscillator_hz = oscillator_hz;
        if (start_state >= 0) begin
            divider.running = 1'b0;
            #2000;
            divider.state = 4'(start_state);
            divider.running = 1'b1;
        end
        expected = $rtoi(oscillator_hz * 160.0e-9 + 0.5);
        measure(result, s, r, cycles);
        check(!s && !r, $sformatf("%s: count timed out", label));
        check(result >= expected - 1 && result <= expected + 1,
              $sformatf("%s: count %0d, expected %0d +-1", label, result, expected));
        check(gate_cycles == 32, $sformatf("%s: gate open for %0d reference cycles, not 32", label, gate_cycles));
        check(cycles <= 50, $sformatf("%s: count took %0d cycles", label, cycles));
    endtask

    initial begin
        int   result, cycles;
        logic s, r;

        // DIVIDED DOMAIN HELD IN RESET WITH NO CLOCK
        divider.running = 1'b0;
        #1 reset_n = 1'b0;
        #20000 reset_n = 1'b1;
        measure(result, s, r, cycles);
        check(s === 1'b1 && r === 1'b0, "a count with the divided clock stopped must time out as stopped");
        check(cycles == 8 + 32 + 16, $sformatf("stopped count ended after %0d cycles, not window plus 16 (56)", cycles));

        // The domain leaves its reset inside this window, so the count cannot be trusted.
        divider.running = 1'b1;
        measure(result, s, r, cycles);
        check(s === 1'b1, "a count started before the divided domain left its reset must time out as stopped");

        // KNOWN ANSWERS
        expect_count(3.2e9, -1, "3.2 GHz");
        expect_count(3.1e9, -1, "3.1 GHz");
        expect_count(3.3e9, -1, "3.3 GHz");
        expect_count(2.9e9, -1, "2.9 GHz");
        expect_count(3.6e9, -1, "3.6 GHz");
        expect_count(3.2064e9, -1, "3.2 GHz + 0.2 %");

        // EVERY START STATE
        for (int s0 = 0; s0 < 16; s0++) begin
            expect_count(3.2e9, s0, $sformatf("3.2 GHz from state %0d", s0));
            expect_count(3.233e9, s0, $sformatf("3.233 GHz from state %0d", s0));
        end

        // GATE THAT NEVER SHUTS
        divider.gate_stuck = 1'b1;
        measure(result, s, r, cycles);
        check(r === 1'b1 && s === 1'b0, "counts still moving after the window must time out as running");
        check(cycles == 8 + 32 + 16, $sformatf("running count ended after %0d cycles, not 56", cycles));
        divider.gate_stuck = 1'b0;

        // CLOCK STOPPED AFTER THE DOMAIN IS RUNNING
        expect_count(3.2e9, -1, "3.2 GHz before the stop");
        divider.running = 1'b0;
        measure(result, s, r, cycles);
        check(s === 1'b1 && r === 1'b0, "a clock that stopped after start-up must time out as stopped");
        divider.running = 1'b1;
        expect_count(3.2e9, -1, "3.2 GHz after the clock returns");

        $display("failures = %0d", failures);
        $display("testbench finished");
        $finish;
    end

endmodule
