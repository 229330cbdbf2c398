`timescale 1ps/1fs

module chasp_loop (
    input  logic ref_clk,
    input  logic en,
    input  logic range_sel,
    output logic fb_clk,
    output logic vco_clk,
    output real  v_ctrl
);

    real i_pump;

    chasp dut (
        .ref_clk  (ref_clk),
        .fb_clk   (fb_clk),
        .en       (en),
        .range_sel(range_sel),
        .v_out    (v_ctrl),
        .i_out    (i_pump)
    );

    chasp_lpf lpf (
        .i_in (i_pump),
        .v_out(v_ctrl)
    );

    chasp_vco vco (
        .v_ctrl(v_ctrl),
        .clk   (vco_clk)
    );

    chasp_div div (
        .clk    (vco_clk),
        .div_clk(fb_clk)
    );

endmodule
