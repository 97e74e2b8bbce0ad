// Passive loop filter (R in series with C1, C2 across) with its precharge switch on C1.
`timescale 1ps / 1fs

module loop_filter_model
    import analog_model_pkg::*;
(
    input  real  sspd_current,      // A, into vctrl
    input  real  helper_current,    // A, into vctrl, leakage included
    input  logic precharge,
    input  real  vmid,
    output real  vctrl
);

    function automatic void report(string what);
        model_error($realtime * 1e-12, "loop_filter", what);
    endfunction

    function automatic real now_seconds();
        return $realtime * 1e-12;
    endfunction

    real vdd;
    real r;
    real c1;
    real c2;
    real switch_resistance;
    real step;

    real v1;                        // across C1
    real v2;                        // across C2, that is vctrl
    real state_time;
    real current;
    logic holding;
    bit outside = 1'b0;

    initial begin
        v1 = 0.0;
        v2 = 0.0;
        vctrl = 0.0;
        current = 0.0;
        holding = 1'b1;
        state_time = 0.0;
        wait (parameters_ready);
        vdd = model_parameter("vdd");
        r = model_parameter("filter_r");
        c1 = model_parameter("filter_c1");
        c2 = model_parameter("filter_c2");
        switch_resistance = model_parameter("precharge_resistance");
        step = model_parameter("filter_step");
        if (r <= 0.0 || c1 <= 0.0 || c2 <= 0.0 || switch_resistance <= 0.0 || step <= 0.0)
            report("R, C1, C2, the switch and the step must be positive");
    end

    // EXACT STEP
    // With a constant current I into vctrl, the charge on C1 + C2 rises linearly and the voltage across
    // R relaxes with tau = R C1 C2 / (C1 + C2) towards I R C1 / (C1 + C2). With the switch closed, C1's
    // node is tied to vmid through it and vctrl follows through R, a ladder of two poles.
    task automatic advance();
        real time_now = now_seconds();
        real interval = time_now - state_time;
        real total = c1 + c2;
        real tau = r * c1 * c2 / total;
        real charge;
        real difference;
        real final_difference;
        if (interval > 0.0) begin
            if (holding) ladder(interval);
            else begin
                charge = c1 * v1 + c2 * v2 + current * interval;
                final_difference = current * r * c1 / total;
                difference = final_difference + (v2 - v1 - final_difference) * $exp(-interval / tau);
                v2 = (charge + c1 * difference) / total;
                v1 = (charge - c2 * difference) / total;
            end
        end
        state_time = time_now;
        vctrl = v2;

        // Each excursion is reported once, where it starts.
        if ((v2 < 0.0 || v2 > vdd) && !outside)
            report($sformatf("vctrl %0.4f V is outside 0 to %0.3f V", v2, vdd));
        outside = v2 < 0.0 || v2 > vdd;
    endtask

    // PRECHARGE LADDER
    // x' = A x about the rest point (v1, v2) = vmid + I (R_s, R_s + R), solved as
    // exp(A t) = (exp(l1 t) (A - l2) - exp(l2 t) (A - l1)) / (l1 - l2) with the two real poles l1, l2.
    task automatic ladder(real interval);
        real a11 = -(1.0 / switch_resistance + 1.0 / r) / c1;
        real a12 = 1.0 / (r * c1);
        real a21 = 1.0 / (r * c2);
        real a22 = -1.0 / (r * c2);
        real half_trace = 0.5 * (a11 + a22);
        real root = $sqrt(0.25 * (a11 - a22) * (a11 - a22) + a12 * a21);
        real l1 = half_trace + root;
        real l2 = half_trace - root;
        real e1 = $exp(l1 * interval);
        real e2 = $exp(l2 * interval);
        real x1 = v1 - (vmid + current * switch_resistance);
        real x2 = v2 - (vmid + current * (switch_resistance + r));
        real y1 = (e1 * ((a11 - l2) * x1 + a12 * x2) - e2 * ((a11 - l1) * x1 + a12 * x2)) / (l1 - l2);
        real y2 = (e1 * (a21 * x1 + (a22 - l2) * x2) - e2 * (a21 * x1 + (a22 - l1) * x2)) / (l1 - l2);
        v1 = vmid + current * switch_resistance + y1;
        v2 = vmid + current * (switch_resistance + r) + y2;
    endtask

    // A microvolt across the switch or R is far below anything the loop can see.
    function automatic bit moving();
        if (holding) return magnitude(v1 - vmid - current * switch_resistance) > 1e-6
                            || magnitude(v2 - vmid - current * (switch_resistance + r)) > 1e-6;
        return current != 0.0 || magnitude(v2 - v1) > 1e-6;
    endfunction

    // INPUT EVENTS
    always @(sspd_current, helper_current, precharge, vmid) begin
        if ($realtime > 0 && $isunknown(precharge)) report("precharge is unknown");
        advance();
        holding = precharge !== 1'b0;
        current = sspd_current + helper_current;
    end

    // OBSERVATION STEPS
    // vctrl is published every step while the state moves, so the oscillator integrates it in steps
    // much shorter than the filter's time constant of about 40 ns.
    always begin
        wait (parameters_ready);
        if (moving()) #(step * 1e12);
        else @(sspd_current, helper_current, precharge, vmid);
        advance();
    end

    // Test access, the model's counterpart of a .ic on both capacitors.
    task automatic preset(real voltage);
        advance();
        v1 = voltage;
        v2 = voltage;
        vctrl = voltage;
    endtask

endmodule
