`timescale 1ps/1fs

module chasp_pfd (
    input  logic ref_clk,
    input  logic fb_clk,
    input  logic enable,
    output logic up,
    output logic dn
);

    `include "chasp_param.svh"

    real reset_ps;
    real up_delay_ps;
    real dn_delay_ps;

    initial begin
        reset_ps    = take("reset_ps", 90.0);
        up_delay_ps = take("up_delay_ps", 90.0);
        dn_delay_ps = take("dn_delay_ps", 90.0);
        up = 1'b0;
        dn = 1'b0;
    end

    // set on each rising input edge
    always @(posedge ref_clk) begin
        if (enable) begin
            #(up_delay_ps);
            if (enable) up = 1'b1;
        end
    end

    always @(posedge fb_clk) begin
        if (enable) begin
            #(dn_delay_ps);
            if (enable) dn = 1'b1;
        end
    end

    // reset after both are set
    always @(posedge up or posedge dn) begin
        if (up && dn) begin
            #(reset_ps);
            up = 1'b0;
            dn = 1'b0;
        end
    end

    // held clear while disabled
    always @(negedge enable) begin
        up = 1'b0;
        dn = 1'b0;
    end

endmodule
