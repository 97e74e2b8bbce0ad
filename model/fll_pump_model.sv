// Charge pump of the frequency-locked helper, with its idle leakage into vctrl.
`timescale 1ps / 1fs

module fll_pump_model
    import analog_model_pkg::*;
(
    input  logic up,
    input  logic dn,
    input  logic enable,
    input  logic ready,
    input  real  vctrl,
    output real  current            // A, into vctrl
);

    function automatic void report(string what);
        model_error($realtime * 1e-12, "fll_pump", what);
    endfunction

    real vdd;
    real pump_current;
    real leak;
    real compliance;

    initial begin
        current = 0.0;
        wait (parameters_ready);
        vdd = model_parameter("vdd");
        pump_current = model_parameter("helper_current");
        leak = model_parameter("helper_leak");
        compliance = model_parameter("pump_compliance");
        if (pump_current <= 0.0) report("helper_current must be positive");
    end

    // The charge per pulse is I times its width, since the off current is steered into a copy of vctrl.
    always @(up, dn, enable, ready, vctrl) begin
        real drive;
        drive = 0.0;
        if (enable === 1'b1 && ready === 1'b1) begin
            if (up === 1'b1) drive = drive + pump_current;
            if (dn === 1'b1) drive = drive - pump_current;
        end
        current = compliant(drive, vctrl, vdd, compliance) + compliant(leak, vctrl, vdd, compliance);
    end

    always @(enable)
        if ($realtime > 0 && $isunknown(enable)) report("fll_enable is unknown");

endmodule
