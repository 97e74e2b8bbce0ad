// Self-checking testbench of the control logic as one block, with a behavioural divider.
`timescale 1ps / 1fs

module pll_control_tb;

    import pll_control_pkg::*;

    logic        reference = 1'b0;
    logic        reset_n;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [3:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        bias_enable, precharge, fll_enable, sspd_enable, gate, lol_clear, activity_clear, out_enable;
    logic [3:0]  band;
    logic [1:0]  pump_gain;
    logic        divided, activity, lol;
    logic [3:0]  state;
    logic        locked, cal_fail, frequency_error, reference_lost;

    real band_hz [16];
    real offset = 0.0;                  // fractional error added to the oscillator
    bit  reference_running = 1'b1;
    int  failures = 0;
    int  unknown_outputs = 0;

    always #5000 if (reference_running) reference = ~reference;

    pll_control dut (.*);
    divider_stand_in divider (.gate(gate), .divided(divided), .state(state));

    // The loop is taken as settled at once: the oscillator sits on 3.2 GHz in a band that reaches
    // it, and on its band frequency at vmid otherwise.
    real  forced_hz = 0.0;              // oscillator held here whatever the band, when not 0
    event table_written;

    always @(band or precharge or offset or forced_hz or table_written) begin
        if (forced_hz != 0.0)
            divider.oscillator_hz = forced_hz;
        else if (!precharge && band_hz[band] > 3.2e9 * 0.99 && band_hz[band] < 3.2e9 * 1.01)
            divider.oscillator_hz = 3.2e9 * (1.0 + offset);
        else
            divider.oscillator_hz = band_hz[band] * (1.0 + offset);
    end

    // discriminator flops, quiet unless a case fires them
    logic discriminator_out = 1'b0;
    bit   discriminator_every_cycle = 1'b0;
    always @(posedge reference) begin
        if (discriminator_every_cycle) begin
            #300 discriminator_out = 1'b1;
            #60 discriminator_out = 1'b0;
        end
    end
    always @(posedge discriminator_out or posedge activity_clear) activity <= #40 !activity_clear;
    always @(posedge discriminator_out or posedge lol_clear) lol <= #40 !lol_clear;

    // CHECKS
    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t: %s", $realtime, what);
        end
    endtask

    function automatic logic outputs_unknown();
        return ^{prdata, pready, pslverr, bias_enable, precharge, fll_enable, sspd_enable, gate, lol_clear,
                 activity_clear, out_enable, band, pump_gain, locked, cal_fail, frequency_error,
                 reference_lost} === 1'bx;
    endfunction

    always @(posedge reference or negedge reference) begin
        #1;
        if (reset_n !== 1'b0 && outputs_unknown()) begin
            unknown_outputs++;
            if (unknown_outputs < 5) $display("FAIL at %0t: unknown output", $realtime);
        end
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge reference);
        #1;
    endtask

    task automatic write(input logic [3:0] address, input logic [31:0] data, output logic error);
        @(posedge reference) #1 psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
        @(posedge reference) #1 penable = 1'b1;
        #1 error = pslverr;
        @(posedge reference) #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, output logic [31:0] data);
        @(posedge reference) #1 psel = 1'b1; pwrite = 1'b0; paddr = address;
        @(posedge reference) #1 penable = 1'b1;
        #1 data = prdata;
        @(posedge reference) #1 psel = 1'b0; penable = 1'b0;
    endtask

    // Reference cycles until a status pin is high, or -1.
    typedef enum {LOCKED, CAL_FAIL, FREQUENCY_ERROR} pin_t;

    function automatic logic pin(input pin_t which);
        case (which)
            LOCKED:   return locked;
            CAL_FAIL: return cal_fail;
            default:  return frequency_error;
        endcase
    endfunction

    task automatic wait_for(input pin_t which, input int limit, output int result);
        result = -1;
        for (int cycle = 1; cycle <= limit && result < 0; cycle++) begin
            @(posedge reference);
            #1;
            if (pin(which) === 1'b1) result = cycle;
        end
    endtask

    // The pins follow the sequencer one cycle later, so locked falls two cycles after the write.
    task automatic restart();
        logic error;
        write(4'h0, 32'h0000_000D, error);
        cycles(2);
        check(locked === 1'b0 && cal_fail === 1'b0, "restart must clear locked and cal_fail");
    endtask

    function automatic int nearest_band();
        int best = 0;
        for (int code = 1; code < 16; code++)
            if ((band_hz[code] > 3.2e9 ? band_hz[code] - 3.2e9 : 3.2e9 - band_hz[code])
                < (band_hz[best] > 3.2e9 ? band_hz[best] - 3.2e9 : 3.2e9 - band_hz[best])) best = code;
        return best;
    endfunction

    task automatic expect_lock(input string label);
        int          result;
        logic [31:0] data;
        wait_for(LOCKED, 2000, result);
        check(result > 0, {label, ": no lock within 20 us"});
        check(band === 4'(nearest_band()), $sformatf("%s: band %0d, nearest is %0d", label, band, nearest_band()));
        read(4'hC, data);
        check(data[15:12] === band, $sformatf("%s: COUNT names band %0d", label, data[15:12]));
        check(data[11:0] >= $rtoi(band_hz[band] * 160.0e-9) - 1 && data[11:0] <= $rtoi(band_hz[band] * 160.0e-9) + 1,
              $sformatf("%s: COUNT %0d, ideal %0.1f", label, data[11:0], band_hz[band] * 160.0e-9));
        read(4'h8, data);
        check(data[11:8] === SEQUENCE_LOCKED && data[0] === 1'b1, $sformatf("%s: STATUS %h", label, data));
        check(out_enable === 1'b1 && sspd_enable === 1'b1 && fll_enable === 1'b0 && precharge === 1'b0,
              {label, ": pins in lock, helper pump off"});
    endtask

    initial begin
        int          result;
        logic        error;
        logic [31:0] data;

        for (int code = 0; code < 16; code++) band_hz[code] = 2.94e9 + code * 36.7e6;
        -> table_written;

        // RESET WITH NO CLOCKS
        reference_running = 1'b0;
        divider.running = 1'b0;
        #1 reset_n = 1'b0;
        #1;
        if (outputs_unknown()) begin
            unknown_outputs++;
            $display("FAIL: unknown output in reset with no clock");
        end
        check(bias_enable === 1'b0 && precharge === 1'b1 && fll_enable === 1'b0 && sspd_enable === 1'b0
              && gate === 1'b0 && out_enable === 1'b0, "reset: bias off, vctrl at vmid, pumps off");
        reference_running = 1'b1;
        #50000 reset_n = 1'b1;

        // OSCILLATOR THAT NEVER STARTS
        // bias limit, one count window with its time-out, and a few cycles of synchronisers
        wait_for(CAL_FAIL, 600, result);
        check(result > 300 + 56 && result <= 300 + 56 + 8, $sformatf("stopped oscillator: cal_fail after %0d cycles", result));
        read(4'h8, data);
        check(data[6:4] === CAUSE_STOPPED && data[11:8] === SEQUENCE_FAIL, $sformatf("stopped oscillator: STATUS %h", data));
        check(fll_enable === 1'b0 && sspd_enable === 1'b0 && precharge === 1'b1, "stopped oscillator: pumps off");
        divider.running = 1'b1;

        // COLD START TO LOCK
        restart();
        expect_lock("cold start");

        // 0.5 % FREQUENCY STEP IN LOCK
        cycles(1500);
        check(frequency_error === 1'b0, "false frequency error in lock");
        offset = 0.005;
        wait_for(FREQUENCY_ERROR, 1100, result);
        check(result > 0 && result <= 1024, $sformatf("0.5 %% step flagged after %0d cycles", result));
        offset = 0.0;
        read(4'h8, data);
        check(data[2] === 1'b1, "STATUS must hold the frequency error");

        // The window still holds the error for up to 1024 cycles.
        cycles(1024 + 128 + 8);
        write(4'h8, 32'h0000_0004, error);
        check(frequency_error === 1'b0, "the frequency error clears by writing 1");
        cycles(1500);
        check(frequency_error === 1'b0, "flag raised again after the error had left the window");

        // The same step held whatever the band, with the discriminator firing, so that lock is
        // lost at once and the helper runs its band steps.
        forced_hz = 3.2e9 * 0.995;
        discriminator_every_cycle = 1'b1;
        wait_for(FREQUENCY_ERROR, 1100, result);
        check(result > 0 && result <= 1024, $sformatf("0.5 %% step out of lock flagged after %0d cycles", result));
        check(locked === 1'b0, "the discriminator firing must end lock");
        forced_hz = 0.0;
        discriminator_every_cycle = 1'b0;
        restart();
        wait_for(LOCKED, 2000, result);
        check(result > 0, "re-lock after the step");
        write(4'h8, 32'h0000_0006, error);

        // STEP THAT ENDS IN CAL_FAIL
        // Band 8 counts exactly 512, so the helper gets no band step and the sequencer gives up
        // about 730 cycles after the step, before the window can hold the error.
        for (int code = 0; code < 16; code++) band_hz[code] = 3.2e9 + (code - 8) * 36.7e6;
        -> table_written;
        restart();
        expect_lock("band at 3.2 GHz");
        cycles(1500);
        forced_hz = 3.2e9 * 0.995;
        discriminator_every_cycle = 1'b1;
        wait_for(FREQUENCY_ERROR, 1100, result);
        check(result > 0 && result <= 1024, $sformatf("0.5 %% step ending in cal_fail flagged after %0d cycles", result));
        read(4'h8, data);
        check(data[3] === 1'b1 && data[6:4] === CAUSE_HELPER, $sformatf("step ending in cal_fail: STATUS %h", data));
        forced_hz = 0.0;
        discriminator_every_cycle = 1'b0;
        for (int code = 0; code < 16; code++) band_hz[code] = 2.94e9 + code * 36.7e6;
        -> table_written;
        restart();
        wait_for(LOCKED, 2000, result);
        check(result > 0, "re-lock after cal_fail");
        write(4'h8, 32'h0000_0006, error);

        // REFERENCE STOPS IN LOCK
        cycles(1100);
        @(posedge reference);
        reference_running = 1'b0;
        #500000;
        check(reference_lost === 1'b1 && fll_enable === 1'b0 && sspd_enable === 1'b0 && locked === 1'b0,
              "stopped reference: watchdog must turn the pumps off and drop locked");
        reference_running = 1'b1;
        cycles(20);
        check(reference_lost === 1'b0, "the watchdog must clear once the reference returns");
        read(4'h8, data);
        check(data[13] === 1'b1 && data[1] === 1'b1, $sformatf("stopped reference: STATUS %h", data));
        write(4'h8, 32'h0000_2006, error);
        wait_for(LOCKED, 300, result);
        check(result > 0, "re-lock after the reference returned");

        // BAD WRITES
        write(4'h4, 32'h0000_0010, error);
        check(error === 1'b1, "band 16 must be refused");
        write(4'h2, 32'h0000_0001, error);
        check(error === 1'b1, "an unaligned address must be refused");
        read(4'h8, data);
        check(data[12] === 1'b1 && locked === 1'b1, "bad writes set the bus error and leave the loop alone");
        write(4'h8, 32'h0000_1000, error);

        // SEARCH FROM EVERY DIVIDER STATE
        for (int start = 0; start < 16; start++) begin
            restart();
            cycles(50);
            divider.running = 1'b0;
            #3000 divider.state = 4'(start);
            divider.running = 1'b1;
            expect_lock($sformatf("search from state %0d", start));
        end

        // BANDS SHIFTED BY A CORNER
        for (int code = 0; code < 16; code++) band_hz[code] = (2.94e9 + code * 36.7e6) * 0.94;
        -> table_written;
        restart();
        expect_lock("bands 6 % low");
        for (int code = 0; code < 16; code++) band_hz[code] = (2.94e9 + code * 36.7e6) * 1.06;
        -> table_written;
        restart();
        expect_lock("bands 6 % high");

        // BAND RANGE THAT CANNOT REACH 3.2 GHZ
        for (int code = 0; code < 16; code++) band_hz[code] = 2.60e9 + code * 20.0e6;
        -> table_written;
        restart();
        wait_for(CAL_FAIL, 2000, result);
        read(4'h8, data);
        check(result > 0 && data[6:4] === CAUSE_RANGE, $sformatf("out of range: STATUS %h", data));
        check(out_enable === 1'b0 && fll_enable === 1'b0 && sspd_enable === 1'b0, "out of range: pumps and output off");

        // MANUAL MODE
        for (int code = 0; code < 16; code++) band_hz[code] = 2.94e9 + code * 36.7e6;
        -> table_written;
        write(4'h4, 32'h0000_0107, error);
        write(4'h0, 32'h0000_000B, error);
        wait_for(LOCKED, 1000, result);
        check(result > 0 && band === 4'd7 && pump_gain === 2'd1, "manual: lock in the forced band with the forced gain");
        read(4'h8, data);
        check(data[11:8] === SEQUENCE_LOCKED, "manual: STATUS state");

        // DISABLE
        write(4'h0, 32'h0000_0008, error);
        cycles(3);
        check(bias_enable === 1'b0 && out_enable === 1'b0 && fll_enable === 1'b0 && sspd_enable === 1'b0
              && locked === 1'b0, "disabled: everything off");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("testbench finished");
        $finish;
    end

endmodule
