`timescale 1ps/1fs

module model_vco_tb;

    real v_ctrl;
    logic vco_clk;
    logic div_clk;
    real first;
    int edges = 0;

    chasp_vco vco (
        .v_ctrl(v_ctrl),
        .clk   (vco_clk)
    );

    chasp_div div (
        .clk    (vco_clk),
        .div_clk(div_clk)
    );

    initial begin
        if (!$value$plusargs("v_ctrl=%f", v_ctrl)) $fatal(1, "give +v_ctrl=V");
    end

    // mean period of the divided clock over 40 periods, after the first 10
    always @(posedge div_clk) begin
        edges++;
        if (edges == 10) first = $realtime;
        if (edges == 50) begin
            $display("period %.6f", ($realtime - first) / 40.0);
            $finish;
        end
    end

endmodule
