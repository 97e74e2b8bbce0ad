// Transistor flop set by the level of either discriminator output and held clear by its clear.
`timescale 1ps / 1fs

module lol_flop_model
    import analog_model_pkg::*;
(
    input  logic set_up,
    input  logic set_dn,
    input  logic clear,
    output logic flag
);

    function automatic void report(string what);
        model_error($realtime * 1e-12, "lol_flop", what);
    endfunction

    real delay;

    initial begin
        flag = 1'b0;
        wait (parameters_ready);
        delay = model_parameter("flop_delay");
    end

    // A pulse that begins during the clear still sets the flop with its tail.
    always @(set_up, set_dn, clear) begin
        if ($realtime > 0 && $isunknown(clear)) report("clear is unknown");
        if (clear !== 1'b0) flag <= #(delay * 1e12) 1'b0;
        else if (set_up === 1'b1 || set_dn === 1'b1) flag <= #(delay * 1e12) 1'b1;
    end

endmodule
