// Self-checking testbench of the APB register port.
`timescale 1ps / 1ps

module register_port_tb;

    import pll_control_pkg::*;

    logic        reference = 1'b0;
    logic        reset_n;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [3:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        enable, manual, restart, selftest_enable, band_written;
    logic [3:0]  forced_band;
    logic [1:0]  pump_gain;
    logic        locked = 1'b0, lock_lost = 1'b0, frequency_flag = 1'b0, reference_lost = 1'b0;
    logic        cal_fail = 1'b0;
    logic [2:0]  cause = '0;
    logic [3:0]  sequence_state = '0;
    logic [3:0]  band = 4'd8;
    logic [11:0] search_count = '0;
    logic [3:0]  search_band = '0;
    logic        frequency_error;

    int failures = 0;
    int restarts = 0;
    int band_writes = 0;

    always #5000 reference = ~reference;

    register_port dut (.*);

    always @(posedge reference) begin
        if (restart) restarts++;
        if (band_written) band_writes++;
    end

    // CHECKS
    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // BUS
    task automatic write(input logic [3:0] address, input logic [31:0] data, output logic error);
        @(posedge reference);
        #1;
        psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
        @(posedge reference);
        #1;
        penable = 1'b1;
        #1;
        check(pready === 1'b1, "pready must be high in the access phase");
        error = pslverr;
        @(posedge reference);
        #1;
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
        #1;
        check(pslverr === 1'b0, "pslverr must be low outside an access");

        // one idle cycle, so that the pulses of the write have been counted
        @(posedge reference);
        #1;
    endtask

    task automatic read(input logic [3:0] address, output logic [31:0] data, output logic error);
        @(posedge reference);
        #1;
        psel = 1'b1; pwrite = 1'b0; paddr = address;
        @(posedge reference);
        #1;
        penable = 1'b1;
        #1;
        data = prdata;
        error = pslverr;
        @(posedge reference);
        #1;
        psel = 1'b0; penable = 1'b0;
    endtask

    task automatic expect_read(input logic [3:0] address, input logic [31:0] expected, input string label);
        logic [31:0] data;
        logic        error;
        read(address, data, error);
        check(error === 1'b0, {label, ": read refused"});
        check(data === expected, $sformatf("%s: read %h, expected %h", label, data, expected));
    endtask

    task automatic expect_refused(input logic [3:0] address, input logic [31:0] data, input string label);
        logic        error;
        logic [31:0] control, band_register, status;
        read(4'h0, control, error);
        read(4'h4, band_register, error);
        write(address, data, error);
        check(error === 1'b1, {label, ": pslverr not raised"});
        expect_read(4'h0, control, {label, ": CONTROL changed"});
        expect_read(4'h4, band_register, {label, ": BAND changed"});
        check(restarts == 0 && band_writes == 0, {label, ": a refused write had an effect"});
        read(4'h8, status, error);
        check(status[12] === 1'b1, {label, ": bus error bit not set"});
        write(4'h8, 32'h0000_1000, error);
        read(4'h8, status, error);
        check(status[12] === 1'b0, {label, ": bus error bit not cleared by writing 1"});
    endtask

    initial begin
        logic        error;
        logic [31:0] data;

        #1 reset_n = 1'b0;
        #1;
        check(enable === 1'b1 && manual === 1'b0 && selftest_enable === 1'b1 && pump_gain === 2'd2,
              "reset values of the controls");
        check(pslverr === 1'b0 && pready === 1'b1 && prdata === '0, "bus outputs in reset");
        #20000 reset_n = 1'b1;

        // RESET VALUES
        expect_read(4'h0, 32'h0000_0009, "CONTROL after reset");
        expect_read(4'h4, 32'h0000_0208, "BAND after reset");
        expect_read(4'h8, 32'h0000_0000, "STATUS after reset");
        expect_read(4'hC, 32'h0000_0000, "COUNT after reset");

        // CONTROL
        write(4'h0, 32'h0000_0002, error);
        check(!error && enable === 1'b0 && manual === 1'b1 && selftest_enable === 1'b0, "CONTROL write");
        expect_read(4'h0, 32'h0000_0002, "CONTROL read back");
        write(4'h0, 32'h0000_000D, error);
        check(restarts == 1, $sformatf("restart gave %0d pulses", restarts));
        expect_read(4'h0, 32'h0000_0009, "restart reads back as 0");
        restarts = 0;

        // BAND
        write(4'h4, 32'h0000_010F, error);
        check(!error && forced_band === 4'd15 && pump_gain === 2'd1, "BAND write");
        check(band_writes == 1, "BAND write must signal the sequencer once");
        band_writes = 0;
        band = 4'd3;
        expect_read(4'h4, 32'h0000_0103, "BAND reads the band on the pins");
        write(4'h4, 32'h0000_0300, error);
        check(!error && forced_band === 4'd0 && pump_gain === 2'd3, "BAND write of band 0");
        band_writes = 0;

        // STATUS AND COUNT
        locked = 1'b1; cal_fail = 1'b1; cause = 3'd5; sequence_state = 4'd7;
        search_count = 12'hABC; search_band = 4'd6;
        expect_read(4'h8, 32'h0000_0759, "STATUS fields");
        expect_read(4'hC, 32'h0000_6ABC, "COUNT fields");
        locked = 1'b0; cal_fail = 1'b0; cause = '0; sequence_state = '0;

        // STICKY BITS
        @(posedge reference) #1 lock_lost = 1'b1; frequency_flag = 1'b1; reference_lost = 1'b1;
        @(posedge reference) #1 lock_lost = 1'b0; frequency_flag = 1'b0; reference_lost = 1'b0;
        check(frequency_error === 1'b1, "frequency_error pin must follow its sticky bit");
        expect_read(4'h8, 32'h0000_2006, "sticky bits set");
        write(4'h8, 32'h0000_0002, error);
        expect_read(4'h8, 32'h0000_2004, "loss of lock cleared alone");
        write(4'h8, 32'h0000_2004, error);
        expect_read(4'h8, 32'h0000_0000, "frequency error and reference lost cleared");
        check(frequency_error === 1'b0, "frequency_error pin cleared");

        // An event in the same cycle as the clear wins.
        fork
            write(4'h8, 32'h0000_0004, error);
            begin
                @(posedge reference);
                @(posedge reference);
                #1 frequency_flag = 1'b1;
                @(posedge reference) #1 frequency_flag = 1'b0;
            end
        join
        check(frequency_error === 1'b1, "a flag in the cycle of the clear must stay set");
        write(4'h8, 32'h0000_0004, error);

        // Read-only fields of STATUS are ignored, as a read-modify-write would set them.
        write(4'h8, 32'h0000_0F79, error);
        check(error === 1'b0, "a write of STATUS's read-only fields must not be refused");

        // REFUSED ACCESSES
        expect_refused(4'h4, 32'h0000_0010, "band 16");
        expect_refused(4'h4, 32'h0000_00FF, "band 255");
        expect_refused(4'h4, 32'h0000_0400, "BAND reserved bit 10");
        expect_refused(4'h4, 32'h8000_0005, "BAND reserved bit 31");
        expect_refused(4'h0, 32'h0000_0014, "CONTROL reserved bit 4 with restart");
        expect_refused(4'h0, 32'h8000_0000, "CONTROL reserved bit 31");
        expect_refused(4'h8, 32'h0000_0080, "STATUS reserved bit 7");
        expect_refused(4'h8, 32'h0001_0000, "STATUS reserved bit 16");
        expect_refused(4'hC, 32'h0000_0000, "write to COUNT");
        expect_refused(4'h2, 32'h0000_0001, "unaligned address 2");
        expect_refused(4'h5, 32'h0000_0001, "unaligned address 5");
        expect_refused(4'hF, 32'h0000_0001, "unaligned address F");

        read(4'h6, data, error);
        check(error === 1'b1 && data === '0, "a read of an unaligned address must be refused with zero data");
        read(4'h8, data, error);
        check(data[12] === 1'b1, "a refused read must set the bus error bit");

        // SETUP PHASE ALONE
        @(posedge reference) #1 psel = 1'b1; pwrite = 1'b1; paddr = 4'h4; pwdata = 32'h0000_0010;
        #1 check(pslverr === 1'b0, "pslverr must stay low in the setup phase");
        @(posedge reference) #1 psel = 1'b0; pwrite = 1'b0;
        check(band_writes == 0, "a setup phase without access must not write");

        $display("failures = %0d", failures);
        $display("testbench finished");
        $finish;
    end

endmodule
