// Sampler buffer between the tank and the SSPD or the divider: a delay of the crossings.
`timescale 1ps / 1fs

module sampler_buffer_model
    import analog_model_pkg::*;
(
    input  logic in_clock,
    input  real  in_phase,
    input  real  in_phase_time,
    input  real  in_frequency,
    output logic out_clock,
    output real  out_phase,
    output real  out_phase_time,
    output real  out_frequency
);

    function automatic void report(string what);
        model_error($realtime * 1e-12, "sampler_buffer", what);
    endfunction

    real delay;

    initial begin
        out_clock = 1'b0;
        wait (parameters_ready);
        delay = model_parameter("sampler_buffer_delay");
        if (delay < 0.0) report("sampler_buffer_delay is negative");
    end

    // The output phase is the input's, delay later. A frequency change reaches it at once, which is
    // exact for any change slower than the delay.
    always @(in_phase, in_phase_time, in_frequency) begin
        out_phase = in_phase;
        out_phase_time = in_phase_time + delay;
        out_frequency = in_frequency;
    end

    always @(in_clock) out_clock <= #(delay * 1e12) in_clock;

endmodule
