// Loop filter model released from a preset voltage into its precharge switch, for the model tests.
`timescale 1ps / 1fs

module filter_precharge_tb;
    import analog_model_pkg::*;

    real  sspd_current = 0.0;
    real  helper_current = 0.0;
    real  vmid = 0.6;
    real  vctrl;
    logic precharge = 1'b0;

    loop_filter_model filter (.sspd_current, .helper_current, .precharge, .vmid, .vctrl);

    initial begin
        set_parameter("vdd", 1.2);
        set_parameter("filter_r", 10e3);
        set_parameter("filter_c1", 80e-12);
        set_parameter("filter_c2", 4e-12);
        set_parameter("precharge_resistance", 300.0);
        set_parameter("filter_step", 1e-9);
        parameters_ready = 1'b1;
        #1000;
        filter.preset(0.9);
        precharge = 1'b1;
        repeat (40) begin
            #10000;
            filter.advance();
            $display("vctrl %0.1f %0.9f %0.9f", $realtime - 1000.0, filter.v1, vctrl);
        end
        $finish;
    end
endmodule
