// Hands the loop from the helper pump to the sub-sampling pump once the discriminator is quiet.
`timescale 1ps / 1ps

module sspd_handover #(
    parameter int QUIET_CYCLES = 16
) (
    input  logic reference,
    input  logic reset_n,
    input  logic activity,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic lol,                       // kept in the port list of the co-simulation
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic helper_enable_request,
    output logic fll_enable,
    output logic sspd_enable,
    output logic activity_clear,
    output logic lol_clear
);

    localparam int COUNT_WIDTH = $clog2(QUIET_CYCLES);

    logic [COUNT_WIDTH-1:0] quiet_count;

    // FLOP CLEARS
    // A dn_out pulse can begin while the clears are still high. It ends after pfd_reference rises, which
    // lags reference by the replica chain, so the flops must be set by the level of their inputs.
    assign activity_clear = ~reference;
    assign lol_clear      = ~reference;

    // HAND-OVER
    // No synchroniser: near lock the flops are set within a few hundred ps of the rising edge, half a period
    // before the falling edge samples them.
    // lol must not hold the SSPD off. The helper parks the phase error just inside its own dead zone, where
    // the shorter lol delay still fires every cycle, so the hand-over would never come.
    always_ff @(negedge reference or negedge reset_n) begin
        if (!reset_n) begin
            fll_enable  <= 1'b0;
            sspd_enable <= 1'b0;
            quiet_count <= '0;
        end else begin
            fll_enable <= helper_enable_request;
            if (!fll_enable || !helper_enable_request || activity) begin
                sspd_enable <= 1'b0;
                quiet_count <= '0;
            end else if (quiet_count == COUNT_WIDTH'(QUIET_CYCLES - 1)) begin
                sspd_enable <= 1'b1;
            end else begin
                quiet_count <= quiet_count + 1'b1;
            end
        end
    end

endmodule
