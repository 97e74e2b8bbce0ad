// Sliding count of the divided clock against the reference, for the self-test.
`timescale 1ps / 1ps

module frequency_monitor
    import pll_control_pkg::*;
#(
    parameter int INTERVAL_CYCLES = 128,
    parameter int INTERVALS       = 8,      // 1024 reference cycles
    parameter int LIMIT_COUNTS    = 3       // 0.3 % of 1024, in whole counts
) (
    input  logic                  reference,
    input  logic                  reset_n,
    input  logic                  enable,
    input  logic [WRAP_WIDTH-1:0] wraps,        // synchronised wrap count, binary
    output logic                  flag          // one cycle at an evaluation beyond the limit
);

    localparam int TIMER_WIDTH = $clog2(INTERVAL_CYCLES);
    localparam int FILL_WIDTH  = $clog2(INTERVALS + 1);
    localparam int INDEX_WIDTH = $clog2(INTERVALS);
    localparam logic [FILL_WIDTH-1:0] FULL  = FILL_WIDTH'(INTERVALS);
    localparam logic [WRAP_WIDTH-1:0] LIMIT = WRAP_WIDTH'(LIMIT_COUNTS);

    logic [TIMER_WIDTH-1:0] timer;
    logic [FILL_WIDTH-1:0]  filled;
    logic [WRAP_WIDTH-1:0]  history [INTERVALS];     // history[0] is the newest
    logic [WRAP_WIDTH-1:0]  oldest;
    logic [WRAP_WIDTH-1:0]  cycles;
    logic [WRAP_WIDTH-1:0]  expected;
    logic [WRAP_WIDTH-1:0]  excess;
    logic [WRAP_WIDTH-1:0]  shortfall;
    logic                   tick;

    // WINDOW
    // Right after lock the window holds the intervals seen so far. The limit stays in whole
    // counts, so a step is caught as soon as it has run for as long as in a full window.
    assign tick      = enable && timer == '0;
    assign oldest    = filled == '0 ? wraps : history[INDEX_WIDTH'(filled - 1'b1)];
    assign cycles    = wraps - oldest;
    assign expected  = WRAP_WIDTH'(filled) * WRAP_WIDTH'(INTERVAL_CYCLES);
    assign excess    = cycles - expected;
    assign shortfall = expected - cycles;

    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            timer  <= '0;
            filled <= '0;
            flag   <= 1'b0;
            for (int i = 0; i < INTERVALS; i++) history[i] <= '0;
        end else begin
            flag <= 1'b0;
            if (!enable) begin
                timer  <= '0;
                filled <= '0;
            end else begin
                timer <= timer == TIMER_WIDTH'(INTERVAL_CYCLES - 1) ? '0 : timer + 1'b1;
                if (tick) begin
                    history[0] <= wraps;
                    for (int i = 1; i < INTERVALS; i++) history[i] <= history[i-1];
                    if (filled != FULL) filled <= filled + 1'b1;
                    if (filled != '0) flag <= cycles >= expected ? excess > LIMIT : shortfall > LIMIT;
                end
            end
        end
    end

endmodule
