// CML to CMOS converter of the 1.6 GHz clock.
`timescale 1ps / 1fs

module cml_to_cmos_model
    import analog_model_pkg::*;
(
    input  logic in_clock,
    input  logic ready,
    output logic out_clock
);

    real delay;

    initial begin
        out_clock = 1'b0;
        wait (parameters_ready);
        delay = model_parameter("converter_delay");
    end

    // Without bias the converter's output rests low.
    always @(in_clock, ready) out_clock <= #(delay * 1e12) (ready === 1'b1) & in_clock;

endmodule
