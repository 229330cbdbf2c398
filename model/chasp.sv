`timescale 1ps/1fs

module chasp (
    input  logic ref_clk,
    input  logic fb_clk,
    input  logic en,
    input  logic range_sel,
    input  real  v_out,
    output real  i_out
);

    logic pfd_en;
    logic bias_en;
    logic range_out;
    logic up;
    logic dn;

    chasp_ctrl ctrl (
        .ref_clk  (ref_clk),
        .en       (en),
        .range_sel(range_sel),
        .pfd_en   (pfd_en),
        .bias_en  (bias_en),
        .range_out(range_out)
    );

    chasp_pfd pfd (
        .ref_clk(ref_clk),
        .fb_clk (fb_clk),
        .enable (pfd_en),
        .up     (up),
        .dn     (dn)
    );

    chasp_pump pump (
        .up        (up),
        .dn        (dn),
        .bias_en   (bias_en),
        .range_high(range_out),
        .v_out     (v_out),
        .i_out     (i_out)
    );

endmodule
