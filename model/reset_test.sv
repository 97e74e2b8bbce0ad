// Reset test of the control logic from power-up: every output known after reset, divided clock running or stopped.
`timescale 1ps / 1fs

module reset_test;

    localparam int RUN_CYCLES = 3000;
    localparam int OUTPUTS = 17;

    // STIMULUS
    logic        reference = 1'b0;
    logic        reference_running = 1'b0;
    logic        reset_n = 1'b1;
    logic        divided = 1'b0;
    logic        divided_running = 1'b0;
    logic        activity = 1'b0;
    logic        lol = 1'b0;
    logic [3:0]  state = 4'd0;
    logic [15:0] pattern = 16'hACE1;

    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        bias_enable, precharge, fll_enable, sspd_enable, gate;
    logic        lol_clear, activity_clear, out_enable;
    logic [3:0]  band;
    logic [1:0]  pump_gain;
    logic        locked, cal_fail, frequency_error, reference_lost;

    pll_control control (
        .reference, .reset_n, .psel (1'b0), .penable (1'b0), .pwrite (1'b0), .paddr (4'h0), .pwdata (32'h0),
        .prdata, .pready, .pslverr, .bias_enable, .precharge, .fll_enable, .sspd_enable, .gate, .lol_clear,
        .activity_clear, .out_enable, .band, .pump_gain, .divided, .activity, .lol, .state,
        .locked, .cal_fail, .frequency_error, .reference_lost);

    // The divided clock runs at 100 MHz plus 0.1 % against the reference, so every phase is met.
    always #5000 if (reference_running) reference = !reference;
    always #4995 if (divided_running) begin
        divided = !divided;
        if (divided) state = state + 4'd1;
    end

    // The flops' inputs from the macro follow a pseudo-random pattern, changed at the rising edge.
    always @(posedge reference) begin
        pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
        activity <= pattern[3] & pattern[7];
        lol <= pattern[5] & pattern[11] & pattern[2];
    end

    // CHECK
    string names [OUTPUTS] = '{"prdata", "pready", "pslverr", "bias_enable", "precharge", "fll_enable",
                               "sspd_enable", "gate", "lol_clear", "activity_clear", "out_enable", "band",
                               "pump_gain", "locked", "cal_fail", "frequency_error", "reference_lost"};
    bit    seen [OUTPUTS];
    int    unknown_outputs = 0;
    string phase_name;

    // Icarus returns 1 from $isunknown of a concatenation, so each output is reduced on its own.
    function automatic bit unknown(int index);
        case (index)
            0: return ^prdata === 1'bx;
            1: return ^pready === 1'bx;
            2: return ^pslverr === 1'bx;
            3: return ^bias_enable === 1'bx;
            4: return ^precharge === 1'bx;
            5: return ^fll_enable === 1'bx;
            6: return ^sspd_enable === 1'bx;
            7: return ^gate === 1'bx;
            8: return ^lol_clear === 1'bx;
            9: return ^activity_clear === 1'bx;
            10: return ^out_enable === 1'bx;
            11: return ^band === 1'bx;
            12: return ^pump_gain === 1'bx;
            13: return ^locked === 1'bx;
            14: return ^cal_fail === 1'bx;
            15: return ^frequency_error === 1'bx;
            default: return ^reference_lost === 1'bx;
        endcase
    endfunction

    task automatic check(string when);
        for (int index = 0; index < OUTPUTS; index++)
            if (!seen[index] && unknown(index)) begin
                seen[index] = 1'b1;
                unknown_outputs++;
                $display("unknown: %s after reset, %s, %s", names[index], phase_name, when);
            end
    endtask

    // Reset is asserted with the reference stopped and checked before any clock edge, then released
    // and run.
    task automatic run_phase(string name, bit divided_runs, bit divided_level);
        phase_name = name;
        foreach (seen[index]) seen[index] = 1'b0;
        reference_running = 1'b0;
        divided_running = 1'b0;
        divided = divided_level;
        #2000 reset_n = 1'b0;
        #3000 check("reset asserted with no clock");
        reference_running = 1'b1;
        divided_running = divided_runs;
        repeat (4) @(posedge reference);
        #1000 check("reset asserted");
        reset_n = 1'b1;
        repeat (RUN_CYCLES) begin
            @(posedge reference);
            #1000 check("reference edge");
        end
    endtask

    // Each run starts from power-up, where every flop is unknown, so a run tests one divided clock.
    initial begin
        string divided_clock;
        if (!$value$plusargs("divided=%s", divided_clock))
            $fatal(1, "reset_test: +divided=running|stopped_low|stopped_high is required");
        #100;
        if (divided_clock == "running") run_phase("divided clock running", 1'b1, 1'b0);
        else if (divided_clock == "stopped_low") run_phase("divided clock stopped low", 1'b0, 1'b0);
        else if (divided_clock == "stopped_high") run_phase("divided clock stopped high", 1'b0, 1'b1);
        else $fatal(1, "reset_test: no divided clock %s", divided_clock);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
