`timescale 1ps/1fs

module model_share_tb;

    logic up = 1'b0;
    logic dn = 1'b0;
    real v_out = 0.55;
    real i_out;
    real charge = 0.0;
    real held_a = 0.0;
    real last_ps = 0.0;

    chasp_pump pump (
        .up        (up),
        .dn        (dn),
        .bias_en   (1'b1),
        .range_high(1'b1),
        .v_out     (v_out),
        .i_out     (i_out)
    );

    always @(i_out) begin
        charge  = charge + held_a * ($realtime - last_ps) * 1e-12;
        held_a  = i_out;
        last_ps = $realtime;
    end

    // an up pulse of 200 ps, then a down pulse of 200 ps, each with OUT 10 mV higher from its middle
    initial begin
        #1000 up = 1'b1;
        #100 v_out = 0.56;
        #100 up = 1'b0;
        #800 $display("charge up %g", charge);
        charge = 0.0;
        v_out = 0.55;
        #1000 dn = 1'b1;
        #100 v_out = 0.56;
        #100 dn = 1'b0;
        #800 $display("charge dn %g", charge);
        $finish;
    end

endmodule
