// CML divide-by-2, clocked by the rising crossings of the replica sampler buffer.
`timescale 1ps / 1fs

module cml_divider_model
    import analog_model_pkg::*;
(
    input  logic in_clock,
    input  logic ready,
    output logic out_clock          // I output, 1.6 GHz
);

    function automatic void report(string what);
        model_error($realtime * 1e-12, "cml_divider", what);
    endfunction

    real  delay;
    logic divider_state;

    // The latch pair has no clear, so its state at power-up is whatever the testbench sets.
    initial begin
        out_clock = 1'b0;
        wait (parameters_ready);
        delay = model_parameter("cml_delay");
        divider_state = model_parameter("cml_divider_start") != 0.0;
        out_clock = divider_state;
    end

    always @(posedge in_clock) begin
        if (ready === 1'b1) begin
            divider_state = !divider_state;
            out_clock <= #(delay * 1e12) divider_state;
        end
    end

    // Test access, the model's counterpart of a .ic on the latch pair.
    task automatic preset(logic value);
        divider_state = value;
        out_clock = value;
    endtask

    always @(in_clock)
        if ($realtime > 0 && $isunknown(in_clock)) report("input clock is unknown");

endmodule
