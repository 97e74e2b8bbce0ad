// Pulse-width discriminator: three delay-and-AND thresholds on each side of the PFD.
`timescale 1ps / 1fs

module discriminator_model
    import analog_model_pkg::*;
(
    input  logic up,
    input  logic dn,
    output logic up_out,            // to the helper pump
    output logic dn_out,
    output logic lol_up,            // shorter threshold, to lol_flop
    output logic lol_dn,
    output logic activity_up,       // longer threshold, to the activity flop
    output logic activity_dn
);

    function automatic void report(string what);
        model_error($realtime * 1e-12, "discriminator", what);
    endfunction

    real  dead_zone_up;
    real  dead_zone_down;
    real  lol_up_threshold;
    real  lol_down_threshold;
    real  activity_up_threshold;
    real  activity_down_threshold;
    logic up_only;
    logic dn_only;
    logic up_pump_late = 1'b0;
    logic dn_pump_late = 1'b0;
    logic up_lol_late = 1'b0;
    logic dn_lol_late = 1'b0;
    logic up_activity_late = 1'b0;
    logic dn_activity_late = 1'b0;

    initial begin
        wait (parameters_ready);
        dead_zone_up = model_parameter("dead_zone_up");
        dead_zone_down = model_parameter("dead_zone_down");
        lol_up_threshold = model_parameter("lol_threshold_up");
        lol_down_threshold = model_parameter("lol_threshold_down");
        activity_up_threshold = model_parameter("activity_threshold_up");
        activity_down_threshold = model_parameter("activity_threshold_down");
        if (!(lol_up_threshold > 0.0 && lol_up_threshold < dead_zone_up
              && dead_zone_up < activity_up_threshold))
            report("the up side needs 0 < lol threshold < dead zone < activity threshold");
        if (!(lol_down_threshold > 0.0 && lol_down_threshold < dead_zone_down
              && dead_zone_down < activity_down_threshold))
            report("the down side needs 0 < lol threshold < dead zone < activity threshold");
    end

    // PULSE CANCELLATION
    // Each side is gated by the other's complement, so the common reset pulse never passes.
    assign up_only = up & !dn;
    assign dn_only = dn & !up;

    // DELAY AND AND
    always @(up_only) begin
        up_pump_late <= #(dead_zone_up * 1e12) up_only;
        up_lol_late <= #(lol_up_threshold * 1e12) up_only;
        up_activity_late <= #(activity_up_threshold * 1e12) up_only;
    end

    always @(dn_only) begin
        dn_pump_late <= #(dead_zone_down * 1e12) dn_only;
        dn_lol_late <= #(lol_down_threshold * 1e12) dn_only;
        dn_activity_late <= #(activity_down_threshold * 1e12) dn_only;
    end

    assign up_out = up_only & up_pump_late;
    assign dn_out = dn_only & dn_pump_late;
    assign lol_up = up_only & up_lol_late;
    assign lol_dn = dn_only & dn_lol_late;
    assign activity_up = up_only & up_activity_late;
    assign activity_dn = dn_only & dn_activity_late;

    always @(up, dn)
        if ($realtime > 0 && (^{up, dn} === 1'bx)) report("an input is unknown");

endmodule
