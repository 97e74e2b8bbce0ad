// Behavioural oscillator, divide-by-2 and gated divide-by-16, as the transistor divider counts.
`timescale 1ps / 1fs

module divider_stand_in (
    input  logic       gate,
    output logic       divided,
    output logic [3:0] state
);

    real  oscillator_hz = 3.2e9;
    bit   running       = 1'b1;
    bit   gate_stuck    = 1'b0;     // a gate that never shuts
    logic clock         = 1'b0;     // 1.6 GHz
    logic gate_latched  = 1'b0;

    initial begin
        divided = 1'b0;
        state   = 4'd0;
    end

    // Each half period of the 1.6 GHz clock is one oscillator period.
    always begin
        if (running) #(1.0e12 / oscillator_hz) clock = ~clock;
        else #1000;
    end

    // CLOCK GATE
    always @(clock or gate or gate_stuck) if (!clock) gate_latched = gate || gate_stuck;

    // DIVIDE BY 16
    // divided rises on the edge that wraps the state from 15 to 0 and falls on the next one.
    always @(posedge clock) begin
        if (gate_latched) begin
            divided <= #40 state == 4'd15;
            state   <= #20 state + 1'b1;
        end
    end

endmodule
