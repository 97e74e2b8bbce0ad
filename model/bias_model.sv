// Bias of the macro: currents flow a start-up time after bias_enable rises.
`timescale 1ps / 1fs

module bias_model
    import analog_model_pkg::*;
(
    input  logic bias_enable,
    output logic ready,         // reference currents flowing
    output real  vmid
);

    function automatic void report(string what);
        model_error($realtime * 1e-12, "bias", what);
    endfunction

    real startup_time;
    int  start_count = 0;

    initial begin
        ready = 1'b0;
        vmid = 0.0;
        wait (parameters_ready);
        startup_time = model_parameter("bias_startup_time");
        vmid = model_parameter("vmid");
        if (startup_time < 0.0) report("bias_startup_time is negative");
    end

    // START-UP
    // Each rise starts its own timer, and a fall in between cancels it.
    always @(bias_enable) begin
        if ($realtime > 0 && $isunknown(bias_enable)) report("bias_enable is unknown");
        start_count++;
        ready = 1'b0;
        if (bias_enable === 1'b1) start_after(start_count);
    end

    task automatic start_after(int count);
        fork
            begin
                #(startup_time * 1e12);
                if (count == start_count && bias_enable === 1'b1) ready = 1'b1;
            end
        join_none
    endtask

endmodule
