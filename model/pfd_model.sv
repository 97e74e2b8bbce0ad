// NOR-reset phase-frequency detector with a delay in its reset.
`timescale 1ps / 1fs

module pfd_model
    import analog_model_pkg::*;
(
    input  logic reference,         // pfd_reference
    input  logic feedback,          // divided
    output logic up,
    output logic dn
);

    function automatic void report(string what);
        model_error($realtime * 1e-12, "pfd", what);
    endfunction

    real reset_delay;

    initial begin
        up = 1'b0;
        dn = 1'b0;
        wait (parameters_ready);
        reset_delay = model_parameter("pfd_reset_delay");
        if (reset_delay <= 0.0) report("pfd_reset_delay must be positive");
    end

    always @(posedge reference) up = 1'b1;
    always @(posedge feedback) dn = 1'b1;

    always @(up, dn)
        if (up && dn) begin
            up <= #(reset_delay * 1e12) 1'b0;
            dn <= #(reset_delay * 1e12) 1'b0;
        end

    // Test access, the model's counterpart of a .ic on both flops.
    task automatic clear();
        up = 1'b0;
        dn = 1'b0;
    endtask

    always @(reference, feedback)
        if ($realtime > 0 && (^{reference, feedback} === 1'bx)) report("an input is unknown");

endmodule
