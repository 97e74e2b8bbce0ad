// APB register port of the PLL on the reference clock.
`timescale 1ps / 1ps

module register_port
    import pll_control_pkg::*;
(
    input  logic                   reference,
    input  logic                   reset_n,
    // bus
    input  logic                   psel,
    input  logic                   penable,
    input  logic                   pwrite,
    input  logic [3:0]             paddr,
    input  logic [31:0]            pwdata,
    output logic [31:0]            prdata,
    output logic                   pready,
    output logic                   pslverr,
    // control
    output logic                   enable,
    output logic                   manual,
    output logic                   restart,
    output logic                   selftest_enable,
    output logic [3:0]             forced_band,
    output logic                   band_written,
    output logic [1:0]             pump_gain,
    // status
    input  logic                   locked,
    input  logic                   lock_lost,        // one cycle
    input  logic                   frequency_flag,   // one cycle
    input  logic                   reference_lost,
    input  logic                   cal_fail,
    input  logic [2:0]             cause,
    input  logic [3:0]             sequence_state,
    input  logic [3:0]             band,
    input  logic [COUNT_WIDTH-1:0] search_count,
    input  logic [3:0]             search_band,
    output logic                   frequency_error
);

    // ADDRESS MAP
    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] BAND    = 4'h4;
    localparam logic [3:0] STATUS  = 4'h8;
    localparam logic [3:0] COUNT   = 4'hC;

    // RESERVED BITS
    // Bits 7:4 of BAND are reserved, so a band of 16 or more written there is refused.
    localparam logic [31:0] CONTROL_RESERVED = 32'hFFFF_FFF0;
    localparam logic [31:0] BAND_RESERVED    = 32'hFFFF_FCF0;
    localparam logic [31:0] STATUS_RESERVED  = 32'hFFFF_C080;

    logic access;
    logic bad;
    logic write;
    logic lock_lost_sticky;
    logic reference_lost_sticky;
    logic bus_error;

    assign access = psel && penable;
    assign pready = 1'b1;

    always_comb begin
        bad = 1'b0;
        case (paddr)
            CONTROL: bad = pwrite && (pwdata & CONTROL_RESERVED) != '0;
            BAND:    bad = pwrite && (pwdata & BAND_RESERVED) != '0;
            STATUS:  bad = pwrite && (pwdata & STATUS_RESERVED) != '0;
            COUNT:   bad = pwrite;
            default: bad = 1'b1;
        endcase
    end

    assign pslverr = access && bad;
    assign write   = access && pwrite && !bad;

    // READ
    always_comb begin
        prdata = '0;
        if (access && !pwrite && !bad) begin
            case (paddr)
                CONTROL: prdata = {28'b0, selftest_enable, 1'b0, manual, enable};
                BAND:    prdata = {22'b0, pump_gain, 4'b0, band};
                STATUS:  prdata = {18'b0, reference_lost_sticky, bus_error, sequence_state, 1'b0, cause,
                                   cal_fail, frequency_error, lock_lost_sticky, locked};
                COUNT:   prdata = {16'b0, search_band, search_count};
                default: prdata = '0;
            endcase
        end
    end

    // WRITE
    // Sticky bits are cleared by writing 1, and an event in the same cycle wins.
    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            enable                <= 1'b1;
            manual                <= 1'b0;
            restart               <= 1'b0;
            selftest_enable       <= 1'b1;
            forced_band           <= 4'd8;
            band_written          <= 1'b0;
            pump_gain             <= 2'd2;
            lock_lost_sticky      <= 1'b0;
            frequency_error       <= 1'b0;
            reference_lost_sticky <= 1'b0;
            bus_error             <= 1'b0;
        end else begin
            restart      <= write && paddr == CONTROL && pwdata[2];
            band_written <= write && paddr == BAND;

            if (write && paddr == CONTROL) begin
                enable          <= pwdata[0];
                manual          <= pwdata[1];
                selftest_enable <= pwdata[3];
            end

            if (write && paddr == BAND) begin
                forced_band <= pwdata[3:0];
                pump_gain   <= pwdata[9:8];
            end

            if (lock_lost) lock_lost_sticky <= 1'b1;
            else if (write && paddr == STATUS && pwdata[1]) lock_lost_sticky <= 1'b0;

            if (frequency_flag) frequency_error <= 1'b1;
            else if (write && paddr == STATUS && pwdata[2]) frequency_error <= 1'b0;

            if (access && bad) bus_error <= 1'b1;
            else if (write && paddr == STATUS && pwdata[12]) bus_error <= 1'b0;

            if (reference_lost) reference_lost_sticky <= 1'b1;
            else if (write && paddr == STATUS && pwdata[13]) reference_lost_sticky <= 1'b0;
        end
    end

endmodule
