`timescale 1ps/1fs

module model_lpf_tb;

    real i_in = 0.0;
    real v_out;

    chasp_lpf lpf (
        .i_in (i_in),
        .v_out(v_out)
    );

    // 100 uA for 1 ns, then nothing
    initial begin
        #1000 i_in = 100e-6;
        #1000 i_in = 0.0;
    end

    // OUT 1 fs after refreshes that fall on whole nanoseconds and half nanoseconds
    initial begin
        #1500.001 $display("out %.3f %.9f", $realtime, v_out);
        #1500 $display("out %.3f %.9f", $realtime, v_out);
        #7000 $display("out %.3f %.9f", $realtime, v_out);
        #90000 $display("out %.3f %.9f", $realtime, v_out);
        $finish;
    end

endmodule
