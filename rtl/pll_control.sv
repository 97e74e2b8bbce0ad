// Control logic of the PLL: registers, start-up sequencer, band search, hand-over and self-test.
`timescale 1ps / 1ps

module pll_control
    import pll_control_pkg::*;
(
    input  logic        reference,
    input  logic        reset_n,
    // register port
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    // to the analog macro
    output logic        bias_enable,
    output logic        precharge,
    output logic        fll_enable,
    output logic        sspd_enable,
    output logic        gate,
    output logic        lol_clear,
    output logic        activity_clear,
    output logic        out_enable,
    output logic [3:0]  band,
    output logic [1:0]  pump_gain,
    // from the analog macro
    input  logic        divided,
    input  logic        activity,
    input  logic        lol,
    input  logic [3:0]  state,
    // status pins
    output logic        locked,
    output logic        cal_fail,
    output logic        frequency_error,
    output logic        reference_lost
);

    logic                   reference_reset_n;
    logic                   divided_reset_n;
    logic [WRAP_WIDTH-1:0]  wraps_gray;
    logic [WRAP_WIDTH-1:0]  wraps_gray_synchronised;
    logic [WRAP_WIDTH-1:0]  wraps;
    logic [3:0]             state_synchronised;
    logic                   divided_ready;
    logic                   lost_synchronised;
    logic [2:0]             heartbeat_count;

    logic                   enable;
    logic                   manual;
    logic                   restart;
    logic                   selftest_enable;
    logic [3:0]             forced_band;
    logic                   band_written;

    sequence_state_t        sequence_state;
    logic                   sequence_locked;
    logic [2:0]             cause;
    logic                   lock_lost;
    logic                   helper_request;
    logic                   helper_pump;
    logic                   release_sspd;
    logic                   monitor_enable;
    logic                   handover_fll;
    logic                   handover_sspd;

    logic                   search_start;
    logic                   search_abort;
    logic                   search_done;
    logic                   search_failed;
    logic [2:0]             search_cause;
    logic [3:0]             search_band;
    logic [COUNT_WIDTH-1:0] search_count;
    logic                   count_start;
    logic                   count_gate;
    logic                   count_done;
    logic                   count_stopped;
    logic                   count_running;
    logic [COUNT_WIDTH-1:0] count;

    logic                   frequency_flag;

    // RESETS
    // The divided-clock domain is reset at once and released by its own clock, so it holds a
    // known state while the oscillator is stopped.
    reset_synchroniser reference_reset (
        .clock          (reference),
        .reset_n        (reset_n),
        .synchronised_n (reference_reset_n)
    );

    reset_synchroniser divided_reset (
        .clock          (divided),
        .reset_n        (reset_n),
        .synchronised_n (divided_reset_n)
    );

    // DIVIDED-CLOCK DOMAIN
    wrap_counter #(.WIDTH(WRAP_WIDTH)) wrap_count (
        .divided    (divided),
        .reset_n    (divided_reset_n),
        .wraps_gray (wraps_gray)
    );

    reference_watchdog watchdog (
        .divided   (divided),
        .reset_n   (divided_reset_n),
        .heartbeat (heartbeat_count[2]),
        .clear     (lost_synchronised),
        .lost      (reference_lost)
    );

    // CROSSING TO THE REFERENCE
    // The state is read only while the gate is shut, and the wrap count is Gray-coded, so every
    // bit may cross through its own synchroniser.
    synchroniser #(.WIDTH(WRAP_WIDTH + 6)) crossing (
        .clock   (reference),
        .reset_n (reference_reset_n),
        .in      ({wraps_gray, state, divided_reset_n, reference_lost}),
        .out     ({wraps_gray_synchronised, state_synchronised, divided_ready, lost_synchronised})
    );

    assign wraps = gray_to_binary(wraps_gray_synchronised);

    always_ff @(posedge reference or negedge reference_reset_n) begin
        if (!reference_reset_n) heartbeat_count <= '0;
        else heartbeat_count <= heartbeat_count + 1'b1;
    end

    // REGISTERS
    register_port registers (
        .reference       (reference),
        .reset_n         (reference_reset_n),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .pready          (pready),
        .pslverr         (pslverr),
        .enable          (enable),
        .manual          (manual),
        .restart         (restart),
        .selftest_enable (selftest_enable),
        .forced_band     (forced_band),
        .band_written    (band_written),
        .pump_gain       (pump_gain),
        .locked          (locked),
        .lock_lost       (lock_lost),
        .frequency_flag  (frequency_flag),
        .reference_lost  (lost_synchronised),
        .cal_fail        (cal_fail),
        .cause           (cause),
        .sequence_state  (sequence_state),
        .band            (band),
        .search_count    (search_count),
        .search_band     (search_band),
        .frequency_error (frequency_error)
    );

    // SEQUENCE
    sequencer sequence_control (
        .reference      (reference),
        .reset_n        (reference_reset_n),
        .enable         (enable),
        .manual         (manual),
        .restart        (restart),
        .band_written   (band_written),
        .forced_band    (forced_band),
        .activity       (activity),
        .lol            (lol),
        .handover_sspd  (handover_sspd),
        .reference_lost (lost_synchronised),
        .wraps          (wraps),
        .divided_ready  (divided_ready),
        .search_start   (search_start),
        .search_abort   (search_abort),
        .search_gate    (count_gate),
        .search_done    (search_done),
        .search_failed  (search_failed),
        .search_cause   (search_cause),
        .search_band    (search_band),
        .search_count   (search_count),
        .bias_enable    (bias_enable),
        .precharge      (precharge),
        .helper_request (helper_request),
        .helper_pump    (helper_pump),
        .release_sspd   (release_sspd),
        .gate           (gate),
        .band           (band),
        .out_enable     (out_enable),
        .monitor_enable (monitor_enable),
        .state          (sequence_state),
        .locked         (sequence_locked),
        .cal_fail       (cal_fail),
        .cause          (cause),
        .lock_lost      (lock_lost)
    );

    band_search search (
        .reference     (reference),
        .reset_n       (reference_reset_n),
        .start         (search_start),
        .abort         (search_abort),
        .count_start   (count_start),
        .count_done    (count_done),
        .count_stopped (count_stopped),
        .count_running (count_running),
        .count         (count),
        .band          (search_band),
        .done          (search_done),
        .failed        (search_failed),
        .cause         (search_cause),
        .kept_count    (search_count)
    );

    window_count counter (
        .reference (reference),
        .reset_n   (reference_reset_n),
        .start     (count_start),
        .ready     (divided_ready),
        .state     (state_synchronised),
        .wraps     (wraps),
        .gate      (count_gate),
        .done      (count_done),
        .stopped   (count_stopped),
        .running   (count_running),
        .count     (count)
    );

    // HAND-OVER
    sspd_handover handover (
        .reference             (reference),
        .reset_n               (reference_reset_n),
        .activity              (activity),
        .lol                   (lol),
        .helper_enable_request (helper_request),
        .fll_enable            (handover_fll),
        .sspd_enable           (handover_sspd),
        .activity_clear        (activity_clear),
        .lol_clear             (lol_clear)
    );

    // PUMPS
    // A stopped reference leaves a PFD output high, so the watchdog turns both pumps off
    // directly, without the reference clock. The helper pump is already off in lock, which keeps
    // C1 at its lock value while the watchdog counts.
    assign fll_enable  = handover_fll && helper_pump && !reference_lost;
    assign sspd_enable = (handover_sspd || release_sspd) && !reference_lost;
    assign locked      = sequence_locked && !reference_lost;

    // SELF-TEST
    // The monitor runs from the first lock until the sequencer is turned off. An error that breaks
    // lock is then still flagged while the helper re-acquires, and also after the sequencer has
    // given up with cal_fail, which can come before the window has seen enough of the error.
    frequency_monitor monitor (
        .reference (reference),
        .reset_n   (reference_reset_n),
        .enable    (monitor_enable && selftest_enable),
        .wraps     (wraps),
        .flag      (frequency_flag)
    );

endmodule
