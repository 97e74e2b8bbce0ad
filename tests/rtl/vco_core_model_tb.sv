// Self-checking testbench of the oscillator model's phase after a vctrl step, lagging by +share=.
`timescale 1ps / 1fs

module vco_core_model_tb;
    import analog_model_pkg::*;

    localparam real GAIN = 200e6;           // Hz/V
    localparam real LAG = 8e-9;
    localparam real STEP = 10e-3;

    logic [3:0] band = 4'd8;
    real        vctrl = 0.6;
    logic       ready = 1'b0;
    logic       clock;
    real        phase, phase_time, frequency;
    real        share = 0.0;
    real        times [3] = '{4e-9, 8e-9, 40e-9};

    int failures = 0;

    vco_core_model dut (.*);

    function automatic real phase_now();
        return phase + frequency * ($realtime * 1e-12 - phase_time);
    endfunction

    // Cycles gained over the steady oscillator, time after the step.
    function automatic real expected_gain(real after);
        return GAIN * STEP * (after - share * LAG * (1.0 - $exp(-after / LAG)));
    endfunction

    initial begin
        real start;
        real steady;
        real found;
        real waited;
        real stepped_at;
        void'($value$plusargs("share=%f", share));
        set_parameter("vdd", 1.2);
        set_parameter("vco_startup_time", 1e-9);
        set_parameter("vco_lag_share", share);
        set_parameter("vco_lag_time", LAG);
        set_parameter("vco_points", 2);
        set_parameter("vco_vctrl_0", 0.3);
        set_parameter("vco_vctrl_1", 0.9);
        for (int code = 0; code < 16; code++) begin
            set_parameter($sformatf("vco_frequency_%0d_0", code), 2.9e9 + 30e6 * code);
            set_parameter($sformatf("vco_frequency_%0d_1", code), 2.9e9 + 30e6 * code + GAIN * 0.6);
        end
        parameters_ready = 1'b1;
        #1000 ready = 1'b1;
        #20000;

        // STEP
        steady = frequency;
        start = phase_now();
        vctrl = 0.6 + STEP;
        stepped_at = $realtime * 1e-12;
        waited = 0.0;
        // The phase is read at the first crossing after each time, where the model has just advanced it.
        foreach (times[index]) begin
            real after;
            #((times[index] - waited) * 1e12);
            @(clock);
            after = $realtime * 1e-12 - stepped_at;
            waited = after;
            found = phase_now() - start - steady * after;
            if (found - expected_gain(after) > 1e-6 || expected_gain(after) - found > 1e-6) begin
                failures++;
                $display("FAIL: share %0.2f, %0.0f ns after the step the phase gained %0.6f cycles, %0.6f expected",
                         share, after * 1e9, found, expected_gain(after));
            end
        end

        failures += model_errors;
        $display("failures = %0d", failures);
        $display("testbench finished");
        $finish;
    end

endmodule
