// Self-checking testbench of the reference watchdog on the divided clock.
`timescale 1ps / 1ps

module reference_watchdog_tb;

    logic       reference = 1'b0;
    logic       divided = 1'b0;
    logic       reset_n;
    logic       divided_reset_n;
    logic       reference_reset_n;
    logic [2:0] heartbeat_count;
    logic       lost;
    logic       lost_synchronised;
    bit         reference_running = 1'b1;
    bit         divided_running = 1'b1;
    int         divided_half_period = 5000;
    int         failures = 0;
    int         lost_seen = 0;

    always #5000 if (reference_running) reference = ~reference;
    always begin
        #(divided_half_period);
        if (divided_running) divided = ~divided;
    end

    // REFERENCE SIDE, AS IN THE TOP LEVEL
    reset_synchroniser reference_reset (.clock(reference), .reset_n(reset_n), .synchronised_n(reference_reset_n));
    always_ff @(posedge reference or negedge reference_reset_n) begin
        if (!reference_reset_n) heartbeat_count <= '0;
        else heartbeat_count <= heartbeat_count + 1'b1;
    end
    synchroniser back (.clock(reference), .reset_n(reference_reset_n), .in(lost), .out(lost_synchronised));
    always @(posedge reference) if (lost_synchronised) lost_seen++;

    // DIVIDED SIDE
    reset_synchroniser divided_reset (.clock(divided), .reset_n(reset_n), .synchronised_n(divided_reset_n));
    reference_watchdog dut (
        .divided(divided), .reset_n(divided_reset_n), .heartbeat(heartbeat_count[2]),
        .clear(lost_synchronised), .lost(lost));

    // CHECKS
    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    task automatic divided_cycles_until_lost(input int limit, output int result);
        result = -1;
        for (int cycle = 1; cycle <= limit && result < 0; cycle++) begin
            @(posedge divided);
            #1;
            if (lost) result = cycle;
        end
    endtask

    task automatic stays_clear(input int length, input string label);
        int raised = 0;
        repeat (length) begin
            @(posedge reference);
            #1;
            if (lost !== 1'b0) raised++;
        end
        check(raised == 0, $sformatf("%s: lost high or unknown in %0d cycles", label, raised));
    endtask

    initial begin
        int result;

        #1 reset_n = 1'b0;
        #1 check(lost === 1'b0, "lost must be low in reset");
        #30000 reset_n = 1'b1;

        // REFERENCE RUNNING, DIVIDED CLOCK FROM 86 TO 200 MHZ
        stays_clear(2000, "100 MHz divided");
        divided_half_period = 5814;
        stays_clear(2000, "86 MHz divided");
        divided_half_period = 4310;
        stays_clear(2000, "116 MHz divided");
        divided_half_period = 2500;
        stays_clear(2000, "200 MHz divided");
        divided_half_period = 5000;

        // REFERENCE STOPS HIGH, THEN LOW
        for (int level = 1; level >= 0; level--) begin
            @(posedge reference);
            if (level == 0) @(negedge reference);
            reference_running = 1'b0;

            // The last heartbeat edge may have come up to 4 reference cycles before the stop.
            divided_cycles_until_lost(100, result);
            check(result >= 32 - 4 - 2 && result <= 32 + 3,
                  $sformatf("reference stopped %0s: lost after %0d divided cycles", level ? "high" : "low", result));

            // the reference returns: the reference domain sees lost and clears it
            lost_seen = 0;
            #7000 reference_running = 1'b1;
            repeat (40) @(posedge reference);
            #1;
            check(lost_seen > 0, "the reference domain must see lost once its clock returns");
            check(lost === 1'b0 && lost_synchronised === 1'b0, "lost must clear once the reference has returned");
            stays_clear(1000, "after the reference returned");
        end

        // DIVIDED CLOCK STOPPED
        divided_running = 1'b0;
        stays_clear(1000, "divided clock stopped");
        reference_running = 1'b0;
        #100000;
        check(lost === 1'b0, "with both clocks stopped lost must hold its known value");
        reference_running = 1'b1;
        divided_running = 1'b1;
        stays_clear(200, "both clocks back");

        // RESET WITH NO CLOCK AT ALL
        divided_running = 1'b0;
        reference_running = 1'b0;
        #10000 reset_n = 1'b0;
        #1 check(lost === 1'b0, "lost must be low at once in reset without clocks");

        $display("failures = %0d", failures);
        $display("testbench finished");
        $finish;
    end

endmodule
