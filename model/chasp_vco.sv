`timescale 1ps/1fs

module chasp_vco (
    input  real  v_ctrl,
    output logic clk
);

    `include "chasp_param.svh"

    localparam real LOWEST_HZ = 1e9;

    real center_hz;
    real center_v;
    real gain_hz_per_v;
    real hertz;

    initial begin
        center_hz     = take("vco_center_ghz", 12.5) * 1e9;
        center_v      = take("vco_center_v", 0.55);
        gain_hz_per_v = take("vco_gain_ghz_per_v", 1.0) * 1e9;
        clk = 1'b0;
    end

    // each half period at the frequency of its start
    always begin
        hertz = center_hz + gain_hz_per_v * (v_ctrl - center_v);
        if (hertz < LOWEST_HZ) hertz = LOWEST_HZ;
        #(0.5e12 / hertz) clk = ~clk;
    end

endmodule
