// Self-checking testbench of the sequencer with the hand-over and scripted loop flops.
`timescale 1ps / 1ps

module sequencer_tb;

    import pll_control_pkg::*;

    logic                   reference = 1'b0;
    logic                   reset_n;
    logic                   enable = 1'b1, manual = 1'b0, restart = 1'b0, band_written = 1'b0;
    logic [3:0]             forced_band = 4'd4;
    logic                   activity = 1'b0, lol = 1'b0;
    logic                   handover_fll, handover_sspd, activity_clear, lol_clear;
    logic                   reference_lost = 1'b0;
    logic [WRAP_WIDTH-1:0]  wraps = '0;
    logic                   divided_ready = 1'b1;
    logic                   search_start, search_abort;
    logic                   search_gate = 1'b0;
    logic                   search_done = 1'b0, search_failed = 1'b0;
    logic [2:0]             search_cause = CAUSE_NONE;
    logic [3:0]             search_band = 4'd8;
    logic [COUNT_WIDTH-1:0] search_count = '0;
    logic                   bias_enable, precharge, helper_request, helper_pump, release_sspd, gate, out_enable;
    logic                   monitor_enable;
    logic [3:0]             band;
    sequence_state_t        state;
    logic                   locked, cal_fail, lock_lost;
    logic [2:0]             cause;

    int  failures = 0;
    int  lock_losses = 0;
    int  searches = 0;
    bit  divided_alive = 1'b1;
    int  activity_mode = 0;             // 0 quiet, 1 every cycle, 2 every cycle until the SSPD runs alone
    int  search_cycles = 270;
    int  search_result_band = 9;
    int  search_result_count = 505;
    logic [2:0] search_result_cause = CAUSE_NONE;

    always #5000 reference = ~reference;

    localparam int LOCK = 256;   // silent cycles that lock needs: the sequencer's LOCK_CYCLES
    sequencer dut (.*);

    sspd_handover handover (
        .reference(reference), .reset_n(reset_n), .activity(activity), .lol(lol),
        .helper_enable_request(helper_request), .fll_enable(handover_fll), .sspd_enable(handover_sspd),
        .activity_clear(activity_clear), .lol_clear(lol_clear));

    // LOOP STAND-INS
    // Discriminator outputs come 300 ps after the rising edge; the flops clear while the
    // reference is low, as the transistor flops do.
    logic discriminator_out = 1'b0;
    logic lol_out = 1'b0;
    always @(posedge discriminator_out or posedge activity_clear) activity <= #40 !activity_clear;
    always @(posedge lol_out or posedge lol_clear) lol <= #40 !lol_clear;

    bit pulled_in = 1'b0;
    always @(posedge reference) if (release_sspd) pulled_in <= 1'b1;

    always @(posedge reference) begin
        if (activity_mode == 1 || (activity_mode == 2 && !pulled_in)) begin
            #300 discriminator_out = 1'b1;
            #60 discriminator_out = 1'b0;
        end
    end

    always @(posedge reference) if (divided_alive) wraps <= wraps + 1'b1;
    always @(posedge reference) if (lock_lost) lock_losses++;

    // BAND SEARCH STAND-IN
    always @(posedge reference) begin
        if (search_start) begin
            searches++;
            fork
                begin
                    for (int cycle = 0; cycle < search_cycles && !search_abort; cycle++) begin
                        search_band <= 4'(cycle / 45);
                        @(posedge reference);
                    end
                    if (!search_abort) begin
                        search_band   <= 4'(search_result_band);
                        search_count  <= COUNT_WIDTH'(search_result_count);
                        search_failed <= search_result_cause != CAUSE_NONE;
                        search_cause  <= search_result_cause;
                        search_done   <= 1'b1;
                        @(posedge reference);
                        search_done   <= 1'b0;
                    end
                end
            join_none
        end
    end

    // CHECKS
    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge reference);
        #1;
    endtask

    // Reference cycles until the state is reached, or -1.
    task automatic wait_state(input sequence_state_t wanted, input int limit, output int result);
        result = -1;
        for (int cycle = 1; cycle <= limit && result < 0; cycle++) begin
            @(posedge reference);
            #1;
            if (state == wanted) result = cycle;
        end
    endtask

    task automatic expect_state(input sequence_state_t wanted, input int earliest, input int latest, input string label);
        int result;
        wait_state(wanted, latest, result);
        check(result >= earliest && result <= latest,
              $sformatf("%s: %s after %0d cycles, expected %0d to %0d", label, wanted.name(), result, earliest, latest));
    endtask

    // The pins are flops that follow the state one cycle later.
    task automatic pins();
        cycles(1);
    endtask

    task automatic expect_outputs(input logic bias, input logic charge, input logic helper, input logic pump,
                                  input logic alone, input logic open, input string label);
        check(bias_enable === bias && precharge === charge && helper_request === helper && helper_pump === pump
              && release_sspd === alone && gate === open,
              $sformatf("%s: bias %b precharge %b helper %b pump %b alone %b gate %b", label, bias_enable, precharge,
                        helper_request, helper_pump, release_sspd, gate));
    endtask

    task automatic reset_and_start(input int count, input int result_band);
        search_result_count = count;
        search_result_band  = result_band;
        pulled_in = 1'b0;
        reset_n = 1'b0;
        cycles(3);
        reset_n = 1'b1;
    endtask

    // A normal start to lock from reset.
    task automatic start_to_lock(input string label);
        activity_mode = 0;
        reset_and_start(505, 9);
        expect_state(SEQUENCE_BIAS, 1, 3, {label, ": bias"});
        expect_state(SEQUENCE_SEARCH, 100, 100, {label, ": search after 1 us of bias"});
        expect_state(SEQUENCE_ACQUIRE, search_cycles, search_cycles + 3, {label, ": helper after the search"});
        expect_state(SEQUENCE_LOCKED, 16 + LOCK, 16 + LOCK + 4, {label, $sformatf(": lock after 16 quiet and %0d silent cycles", LOCK)});
    endtask

    initial begin
        int result;
        int stay;

        // RESET WITH NO CLOCK
        #1 reset_n = 1'b0;
        #1;
        check(state === SEQUENCE_OFF && locked === 1'b0 && cal_fail === 1'b0 && out_enable === 1'b0,
              "reset state");
        expect_outputs(1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, "in reset");
        #20000;

        // COLD START TO LOCK
        reset_n = 1'b1;
        expect_state(SEQUENCE_BIAS, 1, 3, "cold start: bias");
        pins();
        expect_outputs(1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, "bias wait");
        wait_state(SEQUENCE_SEARCH, 99, result);
        check(result == 99, $sformatf("bias wait lasted %0d cycles, not 100", result + 1));
        pins();
        check(searches == 1, "one search must start");
        expect_outputs(1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, "search, gate from the count");
        search_gate = 1'b1;
        pins();
        check(gate === 1'b1, "the gate must follow the count during the search");
        search_gate = 1'b0;
        cycles(100);
        check(band === 4'd2, $sformatf("band must follow the search, %0d", band));
        wait_state(SEQUENCE_ACQUIRE, search_cycles, result);
        pins();
        check(band === 4'd9, $sformatf("band kept %0d, expected 9", band));
        expect_outputs(1'b1, 1'b0, 1'b1, 1'b1, 1'b0, 1'b1, "helper");
        check(out_enable === 1'b0, "the output must stay off until the first lock");
        wait_state(SEQUENCE_LOCKED, LOCK + 72, result);
        check(result >= LOCK + 15 && result <= LOCK + 19, $sformatf("locked %0d cycles after the helper started", result + 1));
        pins();
        check(locked === 1'b1 && out_enable === 1'b1 && handover_sspd === 1'b1 && handover_fll === 1'b1,
              "in lock: locked, output, SSPD and the hand-over's helper enable on");
        check(helper_pump === 1'b0 && helper_request === 1'b1, "in lock: helper pump off, helper still requested");

        // NO FALSE LOSS OF LOCK
        lock_losses = 0;
        cycles(3000);
        check(state === SEQUENCE_LOCKED && lock_losses == 0, "a quiet loop must stay locked");

        // LOSS OF LOCK: LOL ALONE
        @(posedge reference) #300 lol_out = 1'b1;
        #60 lol_out = 1'b0;
        expect_state(SEQUENCE_ACQUIRE, 1, 4, "lol in lock");
        cycles(1);
        check(lock_losses == 1 && locked === 1'b0, "lol must be reported as loss of lock");
        check(helper_pump === 1'b1, "lol in lock must turn the helper pump on again");
        check(out_enable === 1'b1, "the output stays on while the helper re-acquires");
        check(handover_sspd === 1'b1, "lol alone must leave the SSPD on");
        expect_state(SEQUENCE_LOCKED, LOCK - 2, LOCK + 3, "re-lock after lol");

        // LOSS OF LOCK: DISCRIMINATOR OUTPUT
        @(posedge reference) #300 discriminator_out = 1'b1;
        #60 discriminator_out = 1'b0;
        expect_state(SEQUENCE_ACQUIRE, 1, 2, "activity in lock");
        cycles(1);
        check(handover_sspd === 1'b0, "activity must turn the SSPD off");
        check(helper_pump === 1'b1, "activity in lock must turn the helper pump on within two cycles");
        expect_state(SEQUENCE_LOCKED, 16 + LOCK - 3, 16 + LOCK + 3, "re-lock after activity");

        // REFERENCE LOST AND BACK
        lock_losses = 0;
        reference_lost = 1'b1;
        cycles(1);
        reference_lost = 1'b0;
        cycles(1);
        check(state === SEQUENCE_ACQUIRE && lock_losses == 1, "reference lost must end lock");
        expect_state(SEQUENCE_LOCKED, LOCK - 8, LOCK + 7, "re-lock after the reference returned");

        // DIVIDED CLOCK STOPS IN LOCK
        lock_losses = 0;
        divided_alive = 1'b0;
        expect_state(SEQUENCE_FAIL, 16, 19, "divided clock stopped in lock");
        cycles(1);
        check(cal_fail === 1'b1 && cause === CAUSE_STOPPED && lock_losses == 1, "stopped divided clock: cause and lock loss");
        expect_outputs(1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, "calibration failure");
        check(out_enable === 1'b0, "the output must be off after a calibration failure");
        cycles(2000);
        check(state === SEQUENCE_FAIL, "a failure holds until restart");
        divided_alive = 1'b1;

        // RESTART AND DISABLE
        @(posedge reference) #1 restart = 1'b1;
        @(posedge reference) #1 restart = 1'b0;
        check(state === SEQUENCE_OFF, "restart must leave the failure");
        pins();
        check(cal_fail === 1'b0, "restart must clear cal_fail");
        expect_state(SEQUENCE_LOCKED, 100 + 270 + LOCK + 15, 100 + 270 + LOCK + 23, "lock after restart");
        enable = 1'b0;
        cycles(1);
        check(state === SEQUENCE_OFF, "enable low must stop the sequencer at once");
        pins();
        expect_outputs(1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, "disabled");
        cycles(1);
        pins();
        check(handover_fll === 1'b0 && handover_sspd === 1'b0, "disabled: both pumps off");
        cycles(500);
        check(state === SEQUENCE_OFF, "disabled sequencer must stay off");
        enable = 1'b1;
        expect_state(SEQUENCE_BIAS, 1, 2, "enable again");

        // OSCILLATOR LATE, THEN NEVER
        divided_ready = 1'b0;
        reset_and_start(505, 9);
        expect_state(SEQUENCE_BIAS, 1, 3, "late oscillator: bias");
        cycles(149);
        check(state === SEQUENCE_BIAS, "late oscillator: the search must wait for the divided clock");
        divided_ready = 1'b1;
        expect_state(SEQUENCE_SEARCH, 16, 18, "late oscillator: search 16 cycles after the divided clock runs");
        divided_ready = 1'b0;
        reset_and_start(505, 9);
        expect_state(SEQUENCE_BIAS, 1, 3, "no oscillator: bias");
        expect_state(SEQUENCE_SEARCH, 299, 301, "no oscillator: search at the bias limit of 3 us");
        divided_ready = 1'b1;

        // HELPER PARKED AT ITS DEAD-ZONE EDGE
        // The flop fires every cycle until the SSPD runs alone, which pulls the phase in.
        activity_mode = 2;
        reset_and_start(505, 9);
        expect_state(SEQUENCE_ACQUIRE, 370, 374, "parked: helper");
        expect_state(SEQUENCE_RELEASE, 500, 502, "parked: SSPD alone after 500 helper cycles");
        pins();
        check(release_sspd === 1'b1 && helper_request === 1'b1 && helper_pump === 1'b0, "parked: SSPD alone");
        stay = 1;
        while (state == SEQUENCE_RELEASE && stay < 100) begin
            cycles(1);
            stay++;
        end
        check(stay == 64, $sformatf("SSPD alone for %0d cycles, not 64", stay));
        expect_state(SEQUENCE_LOCKED, LOCK - 28, LOCK + 32, "parked: lock after the SSPD ran alone");
        check(band === 4'd9, "parked: the band must not move");

        // BAND BELOW THE TARGET, HELPER NEVER QUIET
        // The SSPD runs alone in the band found only, so a stepped band costs its helper cycles and
        // the step, 532 cycles.
        activity_mode = 1;
        reset_and_start(505, 9);
        expect_state(SEQUENCE_ACQUIRE, 370, 374, "wrong band: helper");
        expect_state(SEQUENCE_RELEASE, 500, 502, "wrong band: SSPD alone in the band found");
        expect_state(SEQUENCE_STEP, 64 + 160, 64 + 162, "wrong band: first band step");
        for (int step = 1; step <= 2; step++) begin
            pins();
            check(band === 4'(9 + step), $sformatf("wrong band: band %0d after step %0d", band, step));
            expect_outputs(1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, "band step");
            expect_state(SEQUENCE_ACQUIRE, 31, 31, $sformatf("wrong band, step %0d: precharge of 32 cycles", step));
            if (step == 1) begin
                stay = 0;
                while (state != SEQUENCE_STEP && stay < 600) begin
                    cycles(1);
                    stay++;
                    check(state !== SEQUENCE_RELEASE, "wrong band: no SSPD alone in a stepped band");
                end
                check(stay >= 500 && stay <= 502, $sformatf("wrong band: stepped band held %0d cycles, not 500", stay));
            end
        end
        wait_state(SEQUENCE_FAIL, 502, result);
        check(result >= 500 && result <= 502, $sformatf("wrong band: failure %0d cycles after the second step", result));
        pins();
        check(cause === CAUSE_HELPER && band === 4'd11, $sformatf("wrong band: cause %0d band %0d", cause, band));

        // BAND ABOVE THE TARGET STEPS DOWN, AND NOT PAST BAND 0
        reset_and_start(530, 1);
        expect_state(SEQUENCE_STEP, 370 + 500 + 64 + 160, 370 + 500 + 64 + 166, "band above: step");
        pins();
        check(band === 4'd0, $sformatf("band above: band %0d after the step down", band));
        expect_state(SEQUENCE_FAIL, 31 + 500, 31 + 504, "band 0 above: failure");
        check(cause === CAUSE_RANGE, $sformatf("band 0 above the target: cause %0d", cause));

        // COUNT ON THE TARGET: NO DIRECTION TO STEP
        reset_and_start(512, 7);
        expect_state(SEQUENCE_FAIL, 370 + 500 + 64 + 160, 370 + 500 + 64 + 166, "count on target");
        pins();
        check(cause === CAUSE_HELPER && band === 4'd7, "count on target: helper failure without a step");

        // SEARCH FAILURE
        activity_mode = 0;
        search_result_cause = CAUSE_STOPPED;
        reset_and_start(0, 8);
        expect_state(SEQUENCE_FAIL, 370, 374, "search failure");
        pins();
        check(cause === CAUSE_STOPPED && cal_fail === 1'b1, "search failure: cause");
        search_result_cause = CAUSE_RANGE;
        reset_and_start(460, 15);
        expect_state(SEQUENCE_FAIL, 370, 374, "band range");
        pins();
        check(cause === CAUSE_RANGE && band === 4'd15, "band range: cause and band");
        search_result_cause = CAUSE_NONE;

        // DIVIDED CLOCK STOPS WHILE THE HELPER RUNS
        reset_and_start(505, 9);
        activity_mode = 1;
        expect_state(SEQUENCE_ACQUIRE, 370, 374, "stopped in helper: helper");
        cycles(50);
        divided_alive = 1'b0;
        expect_state(SEQUENCE_FAIL, 16, 19, "stopped in helper");
        check(cause === CAUSE_STOPPED, "stopped in helper: cause");
        divided_alive = 1'b1;

        // MANUAL MODE
        activity_mode = 0;
        searches = 0;
        manual = 1'b1;
        forced_band = 4'd4;
        cycles(1);
        check(state === SEQUENCE_OFF, "a change of mode restarts the sequencer");
        expect_state(SEQUENCE_ACQUIRE, 101, 103, "manual: helper straight after the bias");
        pins();
        check(searches == 0 && band === 4'd4, "manual: no search, forced band");
        expect_state(SEQUENCE_LOCKED, LOCK + 15, LOCK + 19, "manual: lock");
        forced_band = 4'd6;
        @(posedge reference) #1 band_written = 1'b1;
        @(posedge reference) #1 band_written = 1'b0;
        check(state === SEQUENCE_STEP, "manual: band write re-acquires");
        pins();
        check(band === 4'd6 && locked === 1'b0, "manual: band write moves the band and ends lock");
        expect_state(SEQUENCE_LOCKED, 31 + LOCK + 16, 31 + LOCK + 20, "manual: lock in the new band");
        activity_mode = 1;
        expect_state(SEQUENCE_RELEASE, 500, 504, "manual: SSPD alone");
        cycles(3000);
        check(state === SEQUENCE_ACQUIRE && band === 4'd6 && cal_fail === 1'b0,
              "manual: the sequencer holds the forced band and never fails on the helper");
        activity_mode = 0;
        manual = 1'b0;
        expect_state(SEQUENCE_SEARCH, 101, 103, "leaving manual mode searches again");

        $display("failures = %0d", failures);
        $display("testbench finished");
        $finish;
    end

endmodule
