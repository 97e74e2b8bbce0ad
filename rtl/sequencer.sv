// Start-up sequencer: bias, band search, helper, hand-over, lock and its loss.
`timescale 1ps / 1ps

module sequencer
    import pll_control_pkg::*;
#(
    parameter int BIAS_CYCLES          = 100,   // 1 us
    parameter int BIAS_LIMIT_CYCLES    = 300,
    parameter int RUNNING_CYCLES       = 16,
    parameter int HELPER_CYCLES        = 500,
    parameter int RELEASE_CYCLES       = 64,
    parameter int AFTER_RELEASE_CYCLES = 160,
    parameter int STEP_CYCLES          = 32,
    // 2.56 us of quiet: a hand-over from the helper leaves a tail with the filter zero's time constant
    // (R x C1, 0.91 us), which is within 3 ps of the zero only after 2 to 3 time constants.
    parameter int LOCK_CYCLES          = 256,
    parameter int STOP_CYCLES          = 16,
    parameter int MAX_STEPS            = 2
) (
    input  logic                   reference,
    input  logic                   reset_n,
    // registers
    input  logic                   enable,
    input  logic                   manual,
    input  logic                   restart,
    input  logic                   band_written,
    input  logic [3:0]             forced_band,
    // loop
    input  logic                   activity,
    input  logic                   lol,
    input  logic                   handover_sspd,    // sspd_enable of the hand-over
    input  logic                   reference_lost,   // synchronised
    input  logic [WRAP_WIDTH-1:0]  wraps,            // synchronised wrap count
    input  logic                   divided_ready,    // divided-clock domain out of reset
    // band search
    output logic                   search_start,
    output logic                   search_abort,
    input  logic                   search_gate,
    input  logic                   search_done,
    input  logic                   search_failed,
    input  logic [2:0]             search_cause,
    input  logic [3:0]             search_band,
    input  logic [COUNT_WIDTH-1:0] search_count,
    // analog macro
    output logic                   bias_enable,
    output logic                   precharge,
    output logic                   helper_request,
    output logic                   helper_pump,      // helper pump allowed, gated after the hand-over
    output logic                   release_sspd,     // SSPD alone, helper off
    output logic                   gate,
    output logic [3:0]             band,
    output logic                   out_enable,
    output logic                   monitor_enable,   // frequency monitor, from the first lock on
    // status
    output sequence_state_t        state,
    output logic                   locked,
    output logic                   cal_fail,
    output logic [2:0]             cause,
    output logic                   lock_lost
);

    localparam int TIMER_WIDTH = $clog2(HELPER_CYCLES + BIAS_LIMIT_CYCLES + 1);
    localparam int READY_WIDTH = $clog2(RUNNING_CYCLES + 1);
    localparam int LOCK_WIDTH  = $clog2(LOCK_CYCLES + 1);
    localparam int STOP_WIDTH  = $clog2(STOP_CYCLES + 1);

    logic [TIMER_WIDTH-1:0] timer;
    logic [LOCK_WIDTH-1:0]  silent_cycles;
    logic [STOP_WIDTH-1:0]  still_cycles;
    logic [READY_WIDTH-1:0] ready_cycles;
    logic [WRAP_WIDTH-1:0]  wraps_last;
    logic [1:0]             steps;
    logic [3:0]             band_kept;
    logic                   released;          // SSPD-alone trial done
    logic                   ever_locked;
    logic                   manual_last;
    logic                   activity_fall;
    logic                   lol_fall;
    logic                   activity_seen;
    logic                   lol_seen;
    logic                   silent;
    logic                   expired;
    logic                   loop_closed;
    logic                   divided_stopped;
    logic                   step_up;
    logic                   step_down;
    logic                   out_allowed;

    // DISCRIMINATOR FLOPS
    // The flops are cleared from just after the falling edge until the rising edge and set in the
    // high phase, so they are read at the falling edge, as the hand-over reads them, and retimed to
    // the rising edge.
    always_ff @(negedge reference or negedge reset_n) begin
        if (!reset_n) begin
            activity_fall <= 1'b0;
            lol_fall      <= 1'b0;
        end else begin
            activity_fall <= activity;
            lol_fall      <= lol;
        end
    end

    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            activity_seen <= 1'b0;
            lol_seen      <= 1'b0;
        end else begin
            activity_seen <= activity_fall;
            lol_seen      <= lol_fall;
        end
    end

    // CONDITIONS
    assign silent          = !activity_seen && !lol_seen && handover_sspd && !reference_lost;
    assign expired         = timer == TIMER_WIDTH'(HELPER_CYCLES);
    assign loop_closed     = state == SEQUENCE_ACQUIRE || state == SEQUENCE_RELEASE || state == SEQUENCE_LOCKED;
    assign divided_stopped = still_cycles == STOP_WIDTH'(STOP_CYCLES);
    assign step_up         = search_count < COUNT_TARGET;
    assign step_down       = search_count > COUNT_TARGET;

    assign out_allowed     = loop_closed || state == SEQUENCE_STEP;
    assign search_abort    = state != SEQUENCE_SEARCH;

    // OUTPUTS
    // Every pin is a flop, so that a change of state never glitches the clock gate or an enable of
    // the analog macro. The pins follow the state one cycle later.
    // The helper pump runs in acquisition only. A reference that stops in lock leaves dn high, and a
    // pump still enabled would drain C1 until the watchdog trips. helper_request stays high in lock,
    // because the hand-over drops the SSPD whenever its own helper enable falls.
    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            bias_enable    <= 1'b0;
            precharge      <= 1'b1;
            helper_request <= 1'b0;
            helper_pump    <= 1'b0;
            release_sspd   <= 1'b0;
            gate           <= 1'b0;
            band           <= 4'd8;
            out_enable     <= 1'b0;
            monitor_enable <= 1'b0;
            locked         <= 1'b0;
            cal_fail       <= 1'b0;
        end else begin
            bias_enable    <= state != SEQUENCE_OFF;
            precharge      <= !loop_closed;
            helper_request <= loop_closed;
            helper_pump    <= state == SEQUENCE_ACQUIRE;
            release_sspd   <= state == SEQUENCE_RELEASE;
            gate           <= state == SEQUENCE_SEARCH ? search_gate : state != SEQUENCE_OFF;
            band           <= state == SEQUENCE_SEARCH ? search_band : band_kept;
            out_enable     <= ever_locked && out_allowed;
            monitor_enable <= ever_locked && state != SEQUENCE_OFF;
            locked         <= state == SEQUENCE_LOCKED;
            cal_fail       <= state == SEQUENCE_FAIL;
        end
    end

    // DIVIDED CLOCK PRESENT
    // With the gate open the wrap count moves every 10 ns, so 16 still cycles mean that the
    // oscillator or the divider has stopped.
    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            wraps_last   <= '0;
            still_cycles <= '0;
            ready_cycles <= '0;
        end else begin
            wraps_last <= wraps;
            if (!divided_ready) ready_cycles <= '0;
            else if (ready_cycles != READY_WIDTH'(RUNNING_CYCLES)) ready_cycles <= ready_cycles + 1'b1;
            if (!(loop_closed || state == SEQUENCE_STEP) || wraps != wraps_last) still_cycles <= '0;
            else if (!divided_stopped) still_cycles <= still_cycles + 1'b1;
        end
    end

    // STATE MACHINE
    always_ff @(posedge reference or negedge reset_n) begin
        if (!reset_n) begin
            state         <= SEQUENCE_OFF;
            timer         <= '0;
            silent_cycles <= '0;
            steps         <= '0;
            released      <= 1'b0;
            ever_locked   <= 1'b0;
            manual_last   <= 1'b0;
            band_kept     <= 4'd8;
            cause         <= CAUSE_NONE;
            search_start  <= 1'b0;
            lock_lost     <= 1'b0;
        end else begin
            search_start <= 1'b0;
            lock_lost    <= 1'b0;
            manual_last  <= manual;

            if (!enable || restart || manual != manual_last) begin
                state <= SEQUENCE_OFF;
            end else if (manual && band_written && (loop_closed || state == SEQUENCE_STEP)) begin
                band_kept <= forced_band;
                timer     <= '0;
                released  <= 1'b0;
                lock_lost <= state == SEQUENCE_LOCKED;
                state     <= SEQUENCE_STEP;
            end else if (divided_stopped) begin
                state <= SEQUENCE_FAIL;
                cause <= CAUSE_STOPPED;
                if (state == SEQUENCE_LOCKED) lock_lost <= 1'b1;
            end else begin
                case (state)
                    SEQUENCE_OFF: begin
                        timer       <= '0;
                        steps       <= '0;
                        released    <= 1'b0;
                        ever_locked <= 1'b0;
                        cause       <= CAUSE_NONE;
                        state       <= SEQUENCE_BIAS;
                    end

                    // The gate is open during the wait, so the divided-clock domain leaves its
                    // reset before the first count. The search waits for the oscillator beyond
                    // 1 us, because the bias alone can take longer at the slow corner, and a
                    // count that starts before the domain runs is lost. Past the limit it starts
                    // anyway, and the count times out with its cause.
                    SEQUENCE_BIAS: begin
                        timer <= timer + 1'b1;
                        if ((timer >= TIMER_WIDTH'(BIAS_CYCLES - 1) && ready_cycles == READY_WIDTH'(RUNNING_CYCLES))
                            || timer == TIMER_WIDTH'(BIAS_LIMIT_CYCLES - 1)) begin
                            timer <= '0;
                            if (manual) begin
                                band_kept <= forced_band;
                                state     <= SEQUENCE_ACQUIRE;
                            end else begin
                                search_start <= 1'b1;
                                state        <= SEQUENCE_SEARCH;
                            end
                        end
                    end

                    SEQUENCE_SEARCH: begin
                        if (search_done) begin
                            band_kept <= search_band;
                            if (search_failed) begin
                                cause <= search_cause;
                                state <= SEQUENCE_FAIL;
                            end else begin
                                state <= SEQUENCE_ACQUIRE;
                            end
                        end
                    end

                    // HELPER AND HAND-OVER
                    // Lock needs the SSPD on and neither flop set for LOCK_CYCLES in a row. Once
                    // the helper has run HELPER_CYCLES, the first cycle that is not silent tries
                    // the SSPD alone, and after that steps the band. The SSPD runs alone only in
                    // the band found or forced, and again after a loss of lock, never in a stepped
                    // band. The park it cures does not depend on the band, and in a band that still
                    // fails it would add 224 cycles to the step.
                    SEQUENCE_ACQUIRE: begin
                        if (!expired) timer <= timer + 1'b1;
                        silent_cycles <= silent ? silent_cycles + 1'b1 : '0;

                        if (reference_lost) begin
                            timer         <= '0;
                            silent_cycles <= '0;
                        end else if (silent && silent_cycles == LOCK_WIDTH'(LOCK_CYCLES - 1)) begin
                            ever_locked <= 1'b1;
                            state       <= SEQUENCE_LOCKED;
                        end else if (expired && !silent) begin
                            timer <= '0;
                            if (!released) begin
                                released <= 1'b1;
                                state    <= SEQUENCE_RELEASE;
                            end else if (manual) begin
                                timer <= TIMER_WIDTH'(HELPER_CYCLES);
                            end else if (steps == 2'(MAX_STEPS) || !(step_up || step_down)) begin
                                cause <= CAUSE_HELPER;
                                state <= SEQUENCE_FAIL;
                            end else if ((step_up && band_kept == 4'd15) || (step_down && band_kept == 4'd0)) begin
                                cause <= CAUSE_RANGE;
                                state <= SEQUENCE_FAIL;
                            end else begin
                                band_kept <= step_up ? band_kept + 1'b1 : band_kept - 1'b1;
                                steps     <= steps + 1'b1;
                                state     <= SEQUENCE_STEP;
                            end
                        end
                    end

                    // SSPD ALONE
                    // A helper parked at its dead-zone edge keeps the activity flop set every
                    // cycle. The phase there lies inside the sampler's correct-sign range, and with
                    // the helper off nothing can hold it at a neighbouring lock point.
                    SEQUENCE_RELEASE: begin
                        timer         <= timer + 1'b1;
                        silent_cycles <= '0;
                        if (timer == TIMER_WIDTH'(RELEASE_CYCLES - 1)) begin
                            timer <= TIMER_WIDTH'(HELPER_CYCLES - AFTER_RELEASE_CYCLES);
                            state <= SEQUENCE_ACQUIRE;
                        end
                    end

                    SEQUENCE_STEP: begin
                        timer         <= timer + 1'b1;
                        silent_cycles <= '0;
                        if (timer == TIMER_WIDTH'(STEP_CYCLES - 1)) begin
                            timer <= '0;
                            state <= SEQUENCE_ACQUIRE;
                        end
                    end

                    SEQUENCE_LOCKED: begin
                        if (!silent) begin
                            timer         <= '0;
                            silent_cycles <= '0;
                            released      <= 1'b0;
                            lock_lost     <= 1'b1;
                            state         <= SEQUENCE_ACQUIRE;
                        end
                    end

                    SEQUENCE_FAIL: ;

                    default: state <= SEQUENCE_OFF;
                endcase
            end
        end
    end

endmodule
