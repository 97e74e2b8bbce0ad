// Sub-sampling phase detector with its pulsed transconductor.
`timescale 1ps / 1fs

module sspd_model
    import analog_model_pkg::*;
(
    input  logic sample_clock,      // the sampling instant is its falling edge
    input  real  phase,             // sampler buffer output, as the oscillator gives it
    input  real  phase_time,
    input  real  frequency,
    input  logic enable,
    input  logic ready,
    input  real  vctrl,
    output real  current,           // A, into vctrl
    output real  held,              // V
    output real  phase_error        // s, nearest rising crossing after the sampling instant
);

    function automatic void report(string what);
        model_error($realtime * 1e-12, "sspd", what);
    endfunction

    function automatic real now_seconds();
        return $realtime * 1e-12;
    endfunction

    real vdd;
    real slope;
    real swing;
    real offset;
    real gm;
    real pulse_width;
    real compliance;
    logic pulse;
    int  pulse_count = 0;

    initial begin
        current = 0.0;
        held = 0.0;
        phase_error = 0.0;
        pulse = 1'b0;
        wait (parameters_ready);
        vdd = model_parameter("vdd");
        slope = model_parameter("sspd_slope");
        swing = model_parameter("sspd_swing");
        offset = model_parameter("sspd_offset");
        gm = model_parameter("sspd_gm");
        pulse_width = model_parameter("sspd_pulse_width");
        compliance = model_parameter("pump_compliance");
        if (slope <= 0.0 || swing <= 0.0 || gm <= 0.0 || compliance <= 0.0)
            report("slope, swing, G_m and compliance must be positive");
        if (pulse_width <= 0.0 || pulse_width >= 10e-9)
            report("sspd_pulse_width must lie inside one reference period");
        if (offset < -0.5 / 3.2e9 || offset > 0.5 / 3.2e9) report("sspd_offset must lie within half a VCO period");
    end

    // HELD VOLTAGE
    // The sampler buffer slews a fixed current into its load, so the held voltage is a ramp of
    // sspd_slope through the zero that clips at sspd_swing and turns back a quarter of a VCO period
    // away. The sample is taken against the nearest rising crossing, so the characteristic repeats
    // every VCO period, and it is zero where the crossing lies sspd_offset after the instant.
    function automatic real sampled(real error, real period_frequency);
        real period;
        real away;
        real ramp;
        period = 1.0 / period_frequency;
        away = error - offset - period * $floor((error - offset) * period_frequency + 0.5);
        if (away > period / 4.0) ramp = slope * (period / 2.0 - away);
        else if (away < -period / 4.0) ramp = slope * (-period / 2.0 - away);
        else ramp = slope * away;
        if (ramp > swing) ramp = swing;
        if (ramp < -swing) ramp = -swing;
        return -ramp;
    endfunction

    always @(negedge sample_clock) begin
        real cycles;
        if (frequency > 0.0) begin
            cycles = phase + frequency * (now_seconds() - phase_time);
            phase_error = -(cycles - $floor(cycles + 0.5)) / frequency;
            held = sampled(phase_error, frequency);
        end else begin
            phase_error = 0.0;
            held = 0.0;
        end
        pulse_count++;
        pulse = 1'b1;
        end_pulse(pulse_count);
    end

    task automatic end_pulse(int count);
        fork
            begin
                #(pulse_width * 1e12);
                if (count == pulse_count) pulse = 1'b0;
            end
        join_none
    endtask

    // TRANSCONDUCTOR
    always @(pulse, enable, ready, held, vctrl) begin
        if (pulse === 1'b1 && enable === 1'b1 && ready === 1'b1)
            current = compliant(-gm * held, vctrl, vdd, compliance);
        else
            current = 0.0;
    end

    always @(enable)
        if ($realtime > 0 && $isunknown(enable)) report("sspd_enable is unknown");

endmodule
