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
    logic                   clear_launch;       // toggles at the falling edge
    logic                   clear_follow;       // copies it at the rising edge
    logic                   clear_armed;

    // FLOP CLEARS
    // Each clear rises from a flop on the falling edge that reads the flops, so no capture can read
    // its own clear, and the flow's SDC constrains the round trip through the macro. It falls with the
    // reference itself, because a dn_out pulse that begins before the rising edge ends when pfd_reference
    // rises (0.5 to 0.9 ns later), and a flop behind the clock tree would release the clear about as late.
    // The gate cannot glitch, since both of its inputs move the same way at each edge.
    always_ff @(negedge reference or negedge reset_n) begin
        if (!reset_n) clear_launch <= 1'b0;
        else clear_launch <= !clear_follow;
    end

    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) clear_follow <= 1'b0;
        else clear_follow <= clear_launch;
    end

    assign clear_armed    = clear_launch ^ clear_follow;
    assign activity_clear = clear_armed & !reference;
    assign lol_clear      = clear_armed & !reference;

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
