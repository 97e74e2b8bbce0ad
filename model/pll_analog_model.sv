// Real-number model of the analog macro pll_analog, with vctrl brought out for observation.
`timescale 1ps / 1fs

module pll_analog_model
    import analog_model_pkg::*;
(
    input  logic ref_in,
    input  logic band3,
    input  logic band2,
    input  logic band1,
    input  logic band0,
    input  logic bias_enable,
    input  logic sspd_enable,
    input  logic fll_enable,
    input  logic precharge,
    input  logic gate,
    input  logic lol_clear,
    input  logic activity_clear,
    input  logic out_enable,
    output logic clk_out_p,
    output logic clk_out_n,
    output logic lol,
    output logic activity,
    output logic divided,
    output logic state3,
    output logic state2,
    output logic state1,
    output logic state0,
    output real  vctrl
);

    logic       ready;
    real        vmid;

    logic       tank;
    real        tank_phase;
    real        tank_phase_time;
    real        tank_frequency;
    logic       sampler_clock;
    real        sampler_phase;
    real        sampler_phase_time;
    real        sampler_frequency;
    logic       replica_clock;
    real        replica_phase;
    real        replica_phase_time;
    real        replica_frequency;

    logic       sample_clock;
    logic       pfd_reference;
    real        sspd_current;
    real        held;
    real        sampled_error;
    real        helper_current;

    logic       divider_i;
    logic       clock_1g6;
    logic [3:0] state;

    logic       up;
    logic       dn;
    logic       up_out;
    logic       dn_out;
    logic       lol_up;
    logic       lol_dn;
    logic       activity_up;
    logic       activity_dn;

    // The testbench loads the parameters at time 0, so a run without them stops here.
    initial begin
        #1;
        if (!parameters_ready) $fatal(1, "pll_analog_model: no parameters loaded at time 0");
    end

    // BIAS
    bias_model bias (.bias_enable, .ready, .vmid);

    // OSCILLATOR
    vco_core_model oscillator (
        .band ({band3, band2, band1, band0}), .vctrl, .ready,
        .clock (tank), .phase (tank_phase), .phase_time (tank_phase_time), .frequency (tank_frequency));

    output_buffer_model output_buffer (
        .clock (tank), .enable (out_enable), .ready, .out_p (clk_out_p), .out_n (clk_out_n));

    // SUB-SAMPLING PATH
    sampler_buffer_model sampler_buffer (
        .in_clock (tank), .in_phase (tank_phase), .in_phase_time (tank_phase_time), .in_frequency (tank_frequency),
        .out_clock (sampler_clock), .out_phase (sampler_phase), .out_phase_time (sampler_phase_time),
        .out_frequency (sampler_frequency));

    ref_buffer_model ref_buffer (.ref_in, .sample_clock, .pfd_reference);

    sspd_model sspd (
        .sample_clock, .phase (sampler_phase), .phase_time (sampler_phase_time), .frequency (sampler_frequency),
        .enable (sspd_enable), .ready, .vctrl, .current (sspd_current), .held, .phase_error (sampled_error));

    loop_filter_model loop_filter (.sspd_current, .helper_current, .precharge, .vmid, .vctrl);

    // DIVIDER CHAIN
    sampler_buffer_model replica_buffer (
        .in_clock (tank), .in_phase (tank_phase), .in_phase_time (tank_phase_time), .in_frequency (tank_frequency),
        .out_clock (replica_clock), .out_phase (replica_phase), .out_phase_time (replica_phase_time),
        .out_frequency (replica_frequency));

    cml_divider_model cml_divider (.in_clock (replica_clock), .ready, .out_clock (divider_i));

    cml_to_cmos_model cml_to_cmos (.in_clock (divider_i), .ready, .out_clock (clock_1g6));

    tspc_divider_model tspc_divider (.clock (clock_1g6), .gate, .divided, .state);

    assign {state3, state2, state1, state0} = state;

    // FREQUENCY-LOCKED HELPER
    pfd_model pfd (.reference (pfd_reference), .feedback (divided), .up, .dn);

    discriminator_model discriminator (.up, .dn, .up_out, .dn_out, .lol_up, .lol_dn, .activity_up, .activity_dn);

    fll_pump_model fll_pump (
        .up (up_out), .dn (dn_out), .enable (fll_enable), .ready, .vctrl, .current (helper_current));

    lol_flop_model lol_flop (.set_up (lol_up), .set_dn (lol_dn), .clear (lol_clear), .flag (lol));

    lol_flop_model activity_flop (
        .set_up (activity_up), .set_dn (activity_dn), .clear (activity_clear), .flag (activity));

endmodule
