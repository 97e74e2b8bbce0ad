// CML output buffer into the PHY: the oscillator's clock while enabled.
`timescale 1ps / 1fs

module output_buffer_model
    import analog_model_pkg::*;
(
    input  logic clock,
    input  logic enable,
    input  logic ready,
    output logic out_p,
    output logic out_n
);

    function automatic void report(string what);
        model_error($realtime * 1e-12, "output_buffer", what);
    endfunction

    initial begin
        out_p = 1'b1;
        out_n = 1'b1;
    end

    // A disabled CML stage carries no current, so both sides rest at vdd.
    always @(clock, enable, ready) begin
        if ($realtime > 0 && $isunknown(enable)) report("out_enable is unknown");
        if (enable === 1'b1 && ready === 1'b1) begin
            out_p = clock;
            out_n = !clock;
        end else begin
            out_p = 1'b1;
            out_n = 1'b1;
        end
    end

endmodule
