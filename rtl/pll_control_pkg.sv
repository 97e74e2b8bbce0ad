// Codes shared by the blocks of the control logic.
`timescale 1ps / 1ps

package pll_control_pkg;

    // SEQUENCER STATES
    // The codes are read back in STATUS, so they are fixed here.
    typedef enum logic [3:0] {
        SEQUENCE_OFF     = 4'd0,
        SEQUENCE_BIAS    = 4'd1,
        SEQUENCE_SEARCH  = 4'd2,
        SEQUENCE_ACQUIRE = 4'd3,
        SEQUENCE_RELEASE = 4'd4,
        SEQUENCE_STEP    = 4'd5,
        SEQUENCE_LOCKED  = 4'd6,
        SEQUENCE_FAIL    = 4'd7
    } sequence_state_t;

    // CALIBRATION FAILURE CAUSES
    localparam logic [2:0] CAUSE_NONE    = 3'd0;
    localparam logic [2:0] CAUSE_STOPPED = 3'd1;   // no divided-clock edge
    localparam logic [2:0] CAUSE_RUNNING = 3'd2;   // counts still moving with the gate shut
    localparam logic [2:0] CAUSE_RANGE   = 3'd3;   // no band reaches the target
    localparam logic [2:0] CAUSE_HELPER  = 3'd4;   // helper still active after the band steps

    // BAND COUNT
    // 32 reference cycles hold 512 edges of the 1.6 GHz clock at 3.2 GHz.
    localparam int COUNT_WIDTH  = 12;
    localparam int WRAP_WIDTH   = 12;
    localparam logic [COUNT_WIDTH-1:0] COUNT_TARGET = 12'd512;

    function automatic logic [WRAP_WIDTH-1:0] gray_to_binary(input logic [WRAP_WIDTH-1:0] gray);
        logic [WRAP_WIDTH-1:0] binary;
        binary[WRAP_WIDTH-1] = gray[WRAP_WIDTH-1];
        for (int i = WRAP_WIDTH - 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

endpackage
