// Watchdog on the divided clock that flags a reference which has stopped.
`timescale 1ps / 1ps

module reference_watchdog #(
    parameter int SILENT_CYCLES = 32
) (
    input  logic divided,
    input  logic reset_n,           // released on the divided clock
    input  logic heartbeat,         // reference divided by 8
    input  logic clear,             // held by the reference domain once it has seen lost
    output logic lost
);

    logic                             heartbeat_synchronised;
    logic                             heartbeat_last;
    logic                             clear_synchronised;
    localparam int COUNT_WIDTH = $clog2(SILENT_CYCLES);
    localparam logic [COUNT_WIDTH-1:0] SILENT_LAST = COUNT_WIDTH'(SILENT_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] CLEAR_BELOW = COUNT_WIDTH'(SILENT_CYCLES / 2);

    logic [COUNT_WIDTH-1:0]           silent;
    logic                             edge_seen;

    synchroniser #(.WIDTH(2)) crossing (
        .clock   (divided),
        .reset_n (reset_n),
        .in      ({heartbeat, clear}),
        .out     ({heartbeat_synchronised, clear_synchronised})
    );

    assign edge_seen = heartbeat_synchronised != heartbeat_last;

    // SILENCE COUNT
    // The heartbeat toggles every 40 ns, and 32 divided cycles last 160 ns even with the
    // oscillator at twice its target, so a running reference never trips it.
    always_ff @(posedge divided or negedge reset_n) begin
        if (!reset_n) begin
            heartbeat_last <= 1'b0;
            silent         <= '0;
            lost           <= 1'b0;
        end else begin
            heartbeat_last <= heartbeat_synchronised;
            if (edge_seen) silent <= '0;
            else if (silent != SILENT_LAST) silent <= silent + 1'b1;

            if (!edge_seen && silent == SILENT_LAST) lost <= 1'b1;
            else if (clear_synchronised && silent < CLEAR_BELOW) lost <= 1'b0;
        end
    end

endmodule
