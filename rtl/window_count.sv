// Gated count of the 1.6 GHz clock over a window of reference cycles.
`timescale 1ps / 1ps

module window_count
    import pll_control_pkg::*;
#(
    parameter int SETTLE_CYCLES  = 8,
    parameter int WINDOW_CYCLES  = 32,
    parameter int TIMEOUT_CYCLES = 16
) (
    input  logic                   reference,
    input  logic                   reset_n,
    input  logic                   start,
    input  logic                   ready,            // divided-clock domain out of reset
    input  logic [3:0]             state,            // synchronised stage outputs
    input  logic [WRAP_WIDTH-1:0]  wraps,            // synchronised wrap count, binary
    output logic                   gate,
    output logic                   done,
    output logic                   stopped,          // time-out with no divided-clock edge
    output logic                   running,          // time-out with the counts still moving
    output logic [COUNT_WIDTH-1:0] count
);

    localparam int TIMER_WIDTH = $clog2(SETTLE_CYCLES + WINDOW_CYCLES + TIMEOUT_CYCLES + 1);

    // The synchroniser takes two cycles, and two equal samples after that show that the
    // divider has stopped.
    localparam logic [TIMER_WIDTH-1:0] FIRST_STABLE = 3;
    localparam logic [TIMER_WIDTH-1:0] SETTLE_LAST  = TIMER_WIDTH'(SETTLE_CYCLES - 1);
    localparam logic [TIMER_WIDTH-1:0] WINDOW_LAST  = TIMER_WIDTH'(WINDOW_CYCLES - 1);
    localparam logic [TIMER_WIDTH-1:0] TIMEOUT_LAST = TIMER_WIDTH'(TIMEOUT_CYCLES - 1);

    typedef enum logic [1:0] {IDLE, SETTLE, OPEN, CLOSE} phase_t;

    phase_t                 phase;
    logic [TIMER_WIDTH-1:0] timer;
    logic [3:0]             start_state;
    logic [WRAP_WIDTH-1:0]  start_wraps;
    logic                   start_ready;
    logic [3:0]             last_state;
    logic [WRAP_WIDTH-1:0]  last_wraps;
    logic [1:0]             equal_samples;
    logic                   moved;
    logic signed [WRAP_WIDTH+5:0] difference;

    assign gate  = phase == OPEN;
    assign moved = state != start_state || wraps != start_wraps;

    // COUNT
    // 16 x wraps + end state - start state, the wrap being the edge that takes the state from
    // 15 to 0, so the count is right from any start state of a divider that has no clear.
    assign difference = $signed({2'b00, wraps - start_wraps, 4'b0000})
                      + $signed({{(WRAP_WIDTH+2){1'b0}}, state})
                      - $signed({{(WRAP_WIDTH+2){1'b0}}, start_state});

    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            phase         <= IDLE;
            timer         <= '0;
            start_state   <= '0;
            start_wraps   <= '0;
            start_ready   <= 1'b0;
            last_state    <= '0;
            last_wraps    <= '0;
            equal_samples <= '0;
            done          <= 1'b0;
            stopped       <= 1'b0;
            running       <= 1'b0;
            count         <= '0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: begin
                    timer <= '0;
                    if (start) begin
                        phase   <= SETTLE;
                        stopped <= 1'b0;
                        running <= 1'b0;
                    end
                end

                // GATE SHUT, READ THE START
                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == SETTLE_LAST) begin
                        start_state <= state;
                        start_wraps <= wraps;
                        start_ready <= ready;
                        timer       <= '0;
                        phase       <= OPEN;
                    end
                end

                OPEN: begin
                    timer <= timer + 1'b1;
                    if (timer == WINDOW_LAST) begin
                        timer         <= '0;
                        equal_samples <= '0;
                        phase         <= CLOSE;
                    end
                end

                // GATE SHUT, WAIT FOR THE END
                // A stopped divided clock never moves the counts, and a gate that fails to shut
                // never lets them rest, so both end at the time-out.
                CLOSE: begin
                    timer      <= timer + 1'b1;
                    last_state <= state;
                    last_wraps <= wraps;
                    if (state == last_state && wraps == last_wraps) begin
                        if (equal_samples != 2'd3) equal_samples <= equal_samples + 1'b1;
                    end else begin
                        equal_samples <= '0;
                    end

                    if (timer >= FIRST_STABLE && equal_samples >= 2'd2 && moved && start_ready) begin
                        done  <= 1'b1;
                        phase <= IDLE;
                        if (difference < 0 || difference > 2**COUNT_WIDTH - 1) count <= '1;
                        else count <= difference[COUNT_WIDTH-1:0];
                    end else if (timer == TIMEOUT_LAST) begin
                        done    <= 1'b1;
                        phase   <= IDLE;
                        stopped <= !moved || !start_ready;
                        running <= moved && start_ready;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
