// TSPC divide-by-16 with its clock gate, rippling stage outputs and retimed terminal count.
`timescale 1ps / 1fs

module tspc_divider_model
    import analog_model_pkg::*;
(
    input  logic       clock,       // 1.6 GHz from the converter
    input  logic       gate,
    output logic       divided,
    output logic [3:0] state
);

    function automatic void report(string what);
        model_error($realtime * 1e-12, "tspc_divider", what);
    endfunction

    localparam real CLOCK_PERIOD = 2.0 / 3.2e9;

    real        stage_delay [4];    // stage 0 from the clock edge, stage k from the fall of stage k - 1
    real        toggle_delay [4];   // clock edge to the toggle of stage k, through the ripple
    real        retime_delay;
    real        last_edge = 0.0;    // s, the last gated clock edge
    logic       gate_latched;
    logic       gated_clock;
    logic [3:0] count;              // what the ripple settles to

    // The counter has no clear, so its state at power-up is whatever the testbench sets.
    initial begin
        divided = 1'b0;
        gate_latched = 1'b0;
        wait (parameters_ready);
        for (int stage = 0; stage < 4; stage++) begin
            stage_delay[stage] = model_parameter($sformatf("tspc_stage_delay_%0d", stage));
            toggle_delay[stage] = stage_delay[stage] + (stage > 0 ? toggle_delay[stage - 1] : 0.0);
            if (stage_delay[stage] <= 0.0) report($sformatf("tspc_stage_delay_%0d must be positive", stage));
        end
        retime_delay = model_parameter("tspc_retime_delay");
        count = $rtoi(model_parameter("tspc_divider_start"));
        state = count;
        // The retiming flop reads the terminal count one edge after the state reaches 15, when only
        // stage 0 has moved.
        if (stage_delay[0] >= CLOCK_PERIOD)
            report("stage 0 outlasts a 1.6 GHz period, so the retiming flop misses the terminal count");
    end

    // CLOCK GATE
    // The latch is open while the clock is low, so a change of gate never cuts a clock pulse.
    always @(clock, gate) begin
        if ($realtime > 0 && $isunknown(gate)) report("gate is unknown");
        if (clock !== 1'b1) gate_latched = gate === 1'b1;
    end
    assign gated_clock = clock & gate_latched;

    // RIPPLE COUNT
    // Each stage toggles one stage delay after the stage before it falls, so the upper stages can
    // still be moving after the next clock edge, or after the gate has shut. The retiming flop
    // samples the stage outputs as they stand at the edge, which is state 15 one edge after the count
    // reached it, so divided rises on the edge that wraps the state from 15 to 0.
    always @(posedge gated_clock) begin
        logic [3:0] next;
        next = count + 4'd1;
        divided <= #(retime_delay * 1e12) (state == 4'd15);
        for (int stage = 0; stage < 4; stage++)
            if (next[stage] != count[stage]) state[stage] <= #(toggle_delay[stage] * 1e12) next[stage];
        count = next;
        last_edge = $realtime * 1e-12;
    end

    // Test access, the model's counterpart of a .ic on the stages.
    task automatic preset(int value);
        count = value;
        state = value;
    endtask

    // STATE CHECK
    // With the gate shut the logic reads the state, so once the ripple of the last edge has settled
    // the state must stand at the count and stay there.
    always @(negedge gate_latched) begin
        real remaining;                                 // ps
        remaining = (last_edge + toggle_delay[3]) * 1e12 - $realtime + 1.0;
        if (remaining > 0.0) #(remaining);
        if (!gate_latched && state !== count)
            report($sformatf("state %0d, not the count %0d, once the ripple has settled", state, count));
    end

    always @(state)
        if ($realtime > 0 && !gate_latched && $realtime * 1e-12 > last_edge + toggle_delay[3] && state !== count)
            report($sformatf("state moved to %0d with the gate shut, %0.0f ps after the last edge (count %0d)",
                             state, ($realtime * 1e-12 - last_edge) * 1e12, count));

endmodule
