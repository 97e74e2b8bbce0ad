// Gray-coded count of divided-clock edges, one for each wrap of the divider state.
`timescale 1ps / 1ps

module wrap_counter #(
    parameter int WIDTH = 12
) (
    input  logic             divided,
    input  logic             reset_n,       // released on the divided clock
    output logic [WIDTH-1:0] wraps_gray
);

    logic [WIDTH-1:0] wraps;
    logic [WIDTH-1:0] next;

    assign next = wraps + 1'b1;

    // The Gray value is registered, so the reference domain sees one bit move at a time.
    always_ff @(posedge divided or negedge reset_n) begin
        if (!reset_n) begin
            wraps      <= '0;
            wraps_gray <= '0;
        end else begin
            wraps      <= next;
            wraps_gray <= next ^ (next >> 1);
        end
    end

endmodule
