// Self-checking testbench of the SSPD hand-over logic.
`timescale 1ps / 1ps

module sspd_handover_tb;

    localparam int HALF_PERIOD = 5000;

    logic reference = 1'b0;
    logic reset_n;
    logic activity = 1'b0;
    logic lol = 1'b0;
    logic helper_enable_request = 1'b1;
    logic fll_enable, sspd_enable, activity_clear, lol_clear;
    logic clock_running = 1'b0;
    logic discriminator_out = 1'b0;     // up_out or dn_out
    logic lol_out = 1'b0;               // lol_up or lol_dn

    int failures = 0;
    int unknown_outputs = 0;

    sspd_handover dut (.*);

    always #HALF_PERIOD if (clock_running) reference = ~reference;

    // TRANSISTOR FLOP STAND-INS
    always @(posedge discriminator_out or posedge activity_clear) activity <= #40 !activity_clear;
    always @(posedge lol_out or posedge lol_clear) lol <= #40 !lol_clear;

    // CHECKS
    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    task automatic check_known(input string when);
        // Icarus returns 1 from $isunknown of a concatenation, so the reduction XOR is used instead.
        if (^{fll_enable, sspd_enable, activity_clear, lol_clear} === 1'bx) begin
            unknown_outputs++;
            $display("FAIL at %0t ps: unknown output %b %b %b %b %s", $time,
                     fll_enable, sspd_enable, activity_clear, lol_clear, when);
        end
    endtask

    // The clears are low in reset, and high exactly while the reference is low from the first falling
    // edge after it. In the falling edge's own time step they are still low, because a flop launches them.
    bit clearing = 1'b0;

    always @(negedge reset_n) clearing = 1'b0;

    always @(negedge reference) begin
        check(activity_clear === 1'b0 && lol_clear === 1'b0, "a clear rose with the falling edge itself");
        if (reset_n) clearing = 1'b1;
    end

    always @(reference) begin
        #1;
        if (reset_n) check_known("after a clock edge");
        if (!reset_n) begin
            check(activity_clear === 1'b0, "activity_clear must be low in reset");
            check(lol_clear === 1'b0, "lol_clear must be low in reset");
        end else if (clearing) begin
            check(activity_clear === ~reference, "activity_clear must be high exactly while reference is low");
            check(lol_clear === ~reference, "lol_clear must be high exactly while reference is low");
        end
    end

    // STIMULUS
    task automatic falling_edges(input int count);
        repeat (count) @(negedge reference);
        #1;
    endtask

    task automatic pulse_after_rising(input bit on_lol);
        @(posedge reference);
        #300;
        if (on_lol) lol_out = 1'b1; else discriminator_out = 1'b1;
        #60;
        lol_out = 1'b0;
        discriminator_out = 1'b0;
    endtask

    task automatic expect_enable_after_quiet(input string label);
        for (int cycle = 1; cycle < 16; cycle++) begin
            falling_edges(1);
            check(sspd_enable === 1'b0, $sformatf("%s: sspd_enable high after only %0d quiet cycles", label, cycle));
        end
        falling_edges(1);
        check(sspd_enable === 1'b1, $sformatf("%s: sspd_enable low after 16 quiet cycles", label));
    endtask

    task automatic expect_disable_at_once(input string label);
        pulse_after_rising(1'b0);
        #(HALF_PERIOD - 400);
        check(activity === 1'b1, {label, ": flop not set before the sampling edge"});
        check(sspd_enable === 1'b1, {label, ": sspd_enable dropped before the sampling edge"});
        falling_edges(1);
        check(sspd_enable === 1'b0, {label, ": sspd_enable still high after the sampling edge"});
        #100;
        check(activity === 1'b0 && lol === 1'b0, {label, ": flops not cleared in the low phase"});
    endtask

    initial begin
        // reset with the clock stopped
        #1 reset_n = 1'b0;
        #1;
        check_known("in reset with no clock");
        check(fll_enable === 1'b0 && sspd_enable === 1'b0, "reset must leave both pumps off");
        #20000;
        clock_running = 1'b1;
        falling_edges(3);
        check_known("in reset with the clock running");
        check(fll_enable === 1'b0 && sspd_enable === 1'b0, "pumps must stay off while in reset");

        // enable after 16 quiet cycles
        @(posedge reference);
        #1000;
        reset_n = 1'b1;
        falling_edges(1);
        check(fll_enable === 1'b1, "fll_enable must follow helper_enable_request");
        check(sspd_enable === 1'b0, "sspd_enable high before the helper has run");
        expect_enable_after_quiet("after reset");
        falling_edges(5);
        check(sspd_enable === 1'b1 && fll_enable === 1'b1, "helper and SSPD must stay on together while quiet");

        // off at once, then 16 quiet cycles again
        expect_disable_at_once("discriminator output");
        expect_enable_after_quiet("re-acquired after a discriminator output");

        // a pulse in the 16th cycle restarts the count
        expect_disable_at_once("second discriminator output");
        falling_edges(15);
        check(sspd_enable === 1'b0, "sspd_enable high after 15 quiet cycles");
        pulse_after_rising(1'b0);
        falling_edges(1);
        check(sspd_enable === 1'b0, "the count must restart on a discriminator output in the 16th cycle");
        falling_edges(15);
        check(sspd_enable === 1'b0, "sspd_enable high after 15 quiet cycles following a restart");
        falling_edges(1);
        check(sspd_enable === 1'b1, "sspd_enable low after 16 quiet cycles following a restart");

        // a loss-of-lock output alone leaves the SSPD on
        repeat (3) pulse_after_rising(1'b1);
        #(HALF_PERIOD - 400);
        check(lol === 1'b1, "lol flop not set before the sampling edge");
        falling_edges(1);
        check(sspd_enable === 1'b1, "a loss-of-lock output must not turn the SSPD off");
        #100;
        check(lol === 1'b0, "lol flop not cleared in the low phase");

        // helper request withdrawn and restored
        @(posedge reference);
        helper_enable_request = 1'b0;
        falling_edges(1);
        check(fll_enable === 1'b0 && sspd_enable === 1'b0, "withdrawing the helper request must turn both pumps off");
        @(posedge reference);
        helper_enable_request = 1'b1;
        falling_edges(1);
        check(fll_enable === 1'b1, "fll_enable must return with helper_enable_request");
        check(sspd_enable === 1'b0, "sspd_enable high before the returning helper has run");
        expect_enable_after_quiet("after the helper request returns");

        // asynchronous reset in lock
        @(posedge reference);
        #2000;
        reset_n = 1'b0;
        #1;
        check(fll_enable === 1'b0 && sspd_enable === 1'b0, "reset must turn the pumps off at once");
        check_known("after a reset in lock");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("testbench finished");
        $finish;
    end

endmodule
