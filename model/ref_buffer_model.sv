// Reference buffer: the sampling edge and the PFD's reference through the divider-chain replica.
`timescale 1ps / 1fs

module ref_buffer_model
    import analog_model_pkg::*;
(
    input  logic ref_in,
    output logic sample_clock,      // falls at the sampling instant
    output logic pfd_reference
);

    function automatic void report(string what);
        model_error($realtime * 1e-12, "ref_buffer", what);
    endfunction

    real sample_delay;
    real replica_delay;

    initial begin
        sample_clock = 1'b1;
        pfd_reference = 1'b0;
        wait (parameters_ready);
        sample_delay = model_parameter("sample_delay");
        replica_delay = model_parameter("replica_delay");
        if (sample_delay < 0.0 || replica_delay < 0.0) report("a delay is negative");
    end

    always @(ref_in) begin
        if ($realtime > 0 && $isunknown(ref_in)) report("ref_in is unknown");
        sample_clock <= #(sample_delay * 1e12) !ref_in;
        pfd_reference <= #(replica_delay * 1e12) ref_in;
    end

endmodule
