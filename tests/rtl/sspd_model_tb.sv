// Self-checking testbench of the SSPD model's held voltage on both sides of its zero.
`timescale 1ps / 1fs

module sspd_model_tb;
    import analog_model_pkg::*;

    localparam real FREQUENCY = 3.2e9;
    localparam real SLOPE = 8e9;
    localparam real SWING = 0.38;
    localparam real OFFSET = -17e-12;

    logic sample_clock = 1'b1;
    real  phase = 0.0;
    real  phase_time = 0.0;
    real  frequency = FREQUENCY;
    logic enable = 1'b0;
    logic ready = 1'b0;
    real  vctrl = 0.6;
    real  current, held, phase_error;

    int failures = 0;

    sspd_model dut (.*);

    // The tank's rising crossing lies error after the next falling edge of sample_clock.
    task automatic sample(input real error, input real expected);
        phase = -error * FREQUENCY;
        phase_time = ($realtime + 1000.0) * 1e-12;
        #1000 sample_clock = 1'b0;
        #1;
        if (held - expected > 1e-6 || expected - held > 1e-6) begin
            failures++;
            $display("FAIL: %0.1f ps from the zero holds %0.4f V, %0.4f V expected", (error - OFFSET) * 1e12,
                     held, expected);
        end
        #1000 sample_clock = 1'b1;
    endtask

    initial begin
        set_parameter("vdd", 1.2);
        set_parameter("sspd_slope", SLOPE);
        set_parameter("sspd_swing", SWING);
        set_parameter("sspd_offset", OFFSET);
        set_parameter("sspd_gm", 7e-6);
        set_parameter("sspd_pulse_width", 5e-9);
        set_parameter("pump_compliance", 0.17);
        parameters_ready = 1'b1;
        #10;

        // RAMP THROUGH THE ZERO
        sample(OFFSET, 0.0);
        sample(OFFSET + 10e-12, -0.08);
        sample(OFFSET - 25e-12, 0.2);

        // CLIPPED
        sample(OFFSET + 60e-12, -SWING);
        sample(OFFSET - 70e-12, SWING);

        // TURNING BACK TOWARDS THE UNSTABLE ZERO
        sample(OFFSET + 140e-12, -0.13);
        sample(OFFSET - 130e-12, 0.21);

        failures += model_errors;
        $display("failures = %0d", failures);
        $display("testbench finished");
        $finish;
    end

endmodule
