`timescale 1ps/1fs

module chasp_pump (
    input  logic up,
    input  logic dn,
    input  logic bias_en,
    input  logic range_high,
    input  real  v_out,
    output real  i_out
);

    `include "chasp_param.svh"

    localparam int MAX_POINTS = 16;
    localparam real PULSE_PS = 10.0;

    // switch timing at the steering gates, after the pfd edges
    real up_on_ps;
    real up_off_ps;
    real dn_on_ps;
    real dn_off_ps;

    // charge into OUT at each switch edge, beyond the current step, for each range
    // The gate swing and the channel charge of a steering switch move a few fC at each edge
    // whatever the current, which is a tenth of the low range's full scale.
    real edge_c [2][4];
    localparam int UP_ON = 0;
    localparam int UP_OFF = 1;
    localparam int DN_ON = 2;
    localparam int DN_OFF = 3;

    // source-node capacitance that follows OUT while its switch is on
    real src_p_f;
    real src_n_f;

    // currents against OUT, a table for each range
    int  points;
    real vout_first;
    real vout_step;
    localparam int UP_HIGH = 0;
    localparam int DN_HIGH = 1;
    localparam int UP_LOW = 2;
    localparam int DN_LOW = 3;
    real amps [4][MAX_POINTS];

    initial begin
        up_on_ps   = take("up_on_ps", 0.0);
        up_off_ps  = take("up_off_ps", 0.0);
        dn_on_ps   = take("dn_on_ps", 0.0);
        dn_off_ps  = take("dn_off_ps", 0.0);
        foreach (edge_c[span]) begin
            edge_c[span][UP_ON]  = take($sformatf("up_on_%0s_fc", span ? "high" : "low"), 0.0) * 1e-15;
            edge_c[span][UP_OFF] = take($sformatf("up_off_%0s_fc", span ? "high" : "low"), 0.0) * 1e-15;
            edge_c[span][DN_ON]  = take($sformatf("dn_on_%0s_fc", span ? "high" : "low"), 0.0) * 1e-15;
            edge_c[span][DN_OFF] = take($sformatf("dn_off_%0s_fc", span ? "high" : "low"), 0.0) * 1e-15;
        end
        src_p_f    = take("src_p_ff", 0.0) * 1e-15;
        src_n_f    = take("src_n_ff", 0.0) * 1e-15;
        points     = int'(take("vout_points", 2.0));
        vout_first = take("vout_first", 0.4);
        vout_step  = take("vout_step", 0.3);
        if (points < 2 || points > MAX_POINTS || vout_step <= 0.0)
            $fatal(1, "%m: %0d points %g V apart", points, vout_step);
        for (int k = 0; k < points; k++) begin
            amps[UP_HIGH][k] = take($sformatf("up_high_%0d", k), 100e-6);
            amps[DN_HIGH][k] = take($sformatf("dn_high_%0d", k), 100e-6);
            amps[UP_LOW][k]  = take($sformatf("up_low_%0d", k), 25e-6);
            amps[DN_LOW][k]  = take($sformatf("dn_low_%0d", k), 25e-6);
        end
    end

    // linear between points, held flat beyond the ends
    function automatic real interpolate(input int curve, input real volts);
        real place;
        int below;
        place = (volts - vout_first) / vout_step;
        if (place <= 0.0) return amps[curve][0];
        if (place >= points - 1) return amps[curve][points - 1];
        below = int'($floor(place));
        return amps[curve][below] + (place - below) * (amps[curve][below + 1] - amps[curve][below]);
    endfunction

    // steering switches, each a delayed copy of its pfd output
    logic up_switch = 1'b0;
    logic dn_switch = 1'b0;

    always @(posedge up) up_switch <= #(up_on_ps) 1'b1;
    always @(negedge up) up_switch <= #(up_off_ps) 1'b0;
    always @(posedge dn) dn_switch <= #(dn_on_ps) 1'b1;
    always @(negedge dn) dn_switch <= #(dn_off_ps) 1'b0;

    // edge charges and the charge shared with the source nodes, each drawn over PULSE_PS
    // While its switch is on, a source node follows OUT. The charge that this takes from OUT is
    // drawn when the switch opens, so the model needs no derivative of v_out. OUT is read 1 fs
    // after each switch edge, by when the filter has taken the edge's change of current and
    // brought v_out up to that instant, whatever its refresh step.
    localparam real SETTLE_PS = 0.001;
    real up_start_v = 0.0;
    real dn_start_v = 0.0;
    real up_pulse_a = 0.0;
    real dn_pulse_a = 0.0;

    always @(posedge up_switch) begin
        up_pulse_a = edge_c[range_high][UP_ON] / (PULSE_PS * 1e-12);
        #(SETTLE_PS) up_start_v = v_out;
        #(PULSE_PS - SETTLE_PS) up_pulse_a = 0.0;
    end

    always @(negedge up_switch) begin
        #(SETTLE_PS);
        up_pulse_a = (edge_c[range_high][UP_OFF] - src_p_f * (v_out - up_start_v)) / (PULSE_PS * 1e-12);
        #(PULSE_PS) up_pulse_a = 0.0;
    end

    always @(posedge dn_switch) begin
        dn_pulse_a = edge_c[range_high][DN_ON] / (PULSE_PS * 1e-12);
        #(SETTLE_PS) dn_start_v = v_out;
        #(PULSE_PS - SETTLE_PS) dn_pulse_a = 0.0;
    end

    always @(negedge dn_switch) begin
        #(SETTLE_PS);
        dn_pulse_a = (edge_c[range_high][DN_OFF] - src_n_f * (v_out - dn_start_v)) / (PULSE_PS * 1e-12);
        #(PULSE_PS) dn_pulse_a = 0.0;
    end

    // output current, positive into OUT
    real up_a;
    real dn_a;

    always @* begin
        up_a = interpolate(range_high ? UP_HIGH : UP_LOW, v_out);
        dn_a = interpolate(range_high ? DN_HIGH : DN_LOW, v_out);
        if (bias_en)
            i_out = (up_switch ? up_a : 0.0) - (dn_switch ? dn_a : 0.0) + up_pulse_a + dn_pulse_a;
        else
            i_out = 0.0;
    end

endmodule
