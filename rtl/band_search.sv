// Band search: four binary decisions on the band code, then the nearer of two neighbours.
`timescale 1ps / 1ps

module band_search
    import pll_control_pkg::*;
#(
    parameter logic [COUNT_WIDTH-1:0] RANGE_COUNTS = 16     // about three band steps
) (
    input  logic                   reference,
    input  logic                   reset_n,
    input  logic                   start,
    input  logic                   abort,
    // window count
    output logic                   count_start,
    input  logic                   count_done,
    input  logic                   count_stopped,
    input  logic                   count_running,
    input  logic [COUNT_WIDTH-1:0] count,
    // result
    output logic [3:0]             band,             // band under test, then the band kept
    output logic                   done,
    output logic                   failed,
    output logic [2:0]             cause,
    output logic [COUNT_WIDTH-1:0] kept_count
);

    typedef enum logic [2:0] {IDLE, BINARY, LOWER, UPPER, CHOOSE} step_t;

    step_t                  step;
    logic [1:0]             bit_index;
    logic [3:0]             result;
    logic                   waiting;
    logic [COUNT_WIDTH-1:0] lower_count;
    logic [COUNT_WIDTH-1:0] lower_error;
    logic [COUNT_WIDTH-1:0] upper_error;
    logic [COUNT_WIDTH-1:0] kept_error;

    function automatic logic [COUNT_WIDTH-1:0] distance(input logic [COUNT_WIDTH-1:0] value);
        return value >= COUNT_TARGET ? value - COUNT_TARGET : COUNT_TARGET - value;
    endfunction

    assign lower_error = distance(lower_count);
    assign upper_error = distance(count);
    assign kept_error  = distance(kept_count);

    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            step        <= IDLE;
            bit_index   <= '0;
            result      <= '0;
            waiting     <= 1'b0;
            band        <= 4'd8;
            lower_count <= '0;
            kept_count  <= '0;
            count_start <= 1'b0;
            done        <= 1'b0;
            failed      <= 1'b0;
            cause       <= CAUSE_NONE;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;

            if (abort) begin
                step    <= IDLE;
                waiting <= 1'b0;
            end else if (start) begin
                step        <= BINARY;
                bit_index   <= 2'd3;
                result      <= '0;
                band        <= 4'b1000;
                failed      <= 1'b0;
                cause       <= CAUSE_NONE;
                count_start <= 1'b1;
                waiting     <= 1'b1;
            end else if (waiting && count_done) begin
                waiting <= 1'b0;

                // A count that timed out ends the search.
                if (count_stopped || count_running) begin
                    step   <= IDLE;
                    done   <= 1'b1;
                    failed <= 1'b1;
                    cause  <= count_stopped ? CAUSE_STOPPED : CAUSE_RUNNING;
                end else begin
                    case (step)
                        // Keep the bit while the band is still below the target.
                        BINARY: begin
                            if (bit_index == 2'd0) begin
                                step <= LOWER;
                                band <= count < COUNT_TARGET ? band : result;
                                result <= count < COUNT_TARGET ? band : result;
                            end else begin
                                bit_index <= bit_index - 1'b1;
                                result    <= count < COUNT_TARGET ? band : result;
                                band      <= (count < COUNT_TARGET ? band : result)
                                           | (4'b0001 << (bit_index - 1'b1));
                            end
                            count_start <= 1'b1;
                            waiting     <= 1'b1;
                        end

                        LOWER: begin
                            lower_count <= count;
                            if (result == 4'd15) begin
                                kept_count <= count;
                                step       <= CHOOSE;
                            end else begin
                                band        <= result + 1'b1;
                                step        <= UPPER;
                                count_start <= 1'b1;
                                waiting     <= 1'b1;
                            end
                        end

                        // The nearer of the two; a tie keeps the lower band.
                        UPPER: begin
                            step <= CHOOSE;
                            if (upper_error < lower_error) begin
                                kept_count <= count;
                            end else begin
                                band       <= result;
                                kept_count <= lower_count;
                            end
                        end

                        default: step <= IDLE;
                    endcase
                end
            end else if (step == CHOOSE) begin
                step <= IDLE;
                done <= 1'b1;
                if (kept_error > RANGE_COUNTS) begin
                    failed <= 1'b1;
                    cause  <= CAUSE_RANGE;
                end
            end
        end
    end

endmodule
