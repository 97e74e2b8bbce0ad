// Ripple of the TSPC divider model with unequal stage delays, for the model tests.
`timescale 1ps / 1fs

module tspc_ripple_tb;
    import analog_model_pkg::*;

    logic       clock = 1'b0;
    logic       gate = 1'b0;
    logic       divided;
    logic [3:0] state;
    int         start;
    int         disturb;

    tspc_divider_model divider (.clock, .gate, .divided, .state);

    always #312.5 clock = ~clock;

    initial begin
        if (!$value$plusargs("start=%d", start)) start = 7;
        if (!$value$plusargs("disturb=%d", disturb)) disturb = 0;
        set_parameter("tspc_stage_delay_0", 150e-12);
        set_parameter("tspc_stage_delay_1", 240e-12);
        set_parameter("tspc_stage_delay_2", 300e-12);
        set_parameter("tspc_stage_delay_3", 330e-12);
        set_parameter("tspc_retime_delay", 260e-12);
        set_parameter("tspc_divider_start", start);
        parameters_ready = 1'b1;
        @(negedge clock) gate = 1'b1;
        repeat (20) @(posedge clock);
        @(negedge clock) gate = 1'b0;
        #5000;
        if (disturb) divider.state[2] = ~divider.state[2];
        #100;
        $display("model_errors = %0d", model_errors);
        $finish;
    end

    always @(posedge divider.gated_clock) $display("edge %0.1f", $realtime);
    always @(state) if ($realtime > 0) $display("state %0.1f %0d", $realtime, state);
    always @(divided) if ($realtime > 0) $display("divided %0.1f %0d", $realtime, divided);
endmodule
