`timescale 1ps/1fs

module lock_tb;

    localparam real SAMPLE_PS = 5.0;

    logic ref_clk = 1'b0;
    logic en;
    logic range_sel;
    logic fb_clk;
    logic vco_clk;
    real v_ctrl;

    chasp_loop loop (
        .ref_clk  (ref_clk),
        .en       (en),
        .range_sel(range_sel),
        .fb_clk   (fb_clk),
        .vco_clk  (vco_clk),
        .v_ctrl   (v_ctrl)
    );

    real period_ps;
    real step_at_ps;
    real stop_ps;
    real phase_step_ps;
    real frequency_step;
    real sample_from_ps;
    real sample_to_ps;
    int span;
    int log_file;
    string log_name;

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "give +%s", name);
        return value;
    endfunction

    initial begin
        period_ps      = required("period_ps");
        step_at_ps     = required("step_at_ns") * 1e3;
        stop_ps        = required("stop_ns") * 1e3;
        phase_step_ps  = required("phase_step_ps");
        frequency_step = required("frequency_step_ppm") * 1e-6;
        sample_from_ps = required("sample_from_ns") * 1e3;
        sample_to_ps   = required("sample_to_ns") * 1e3;
        span           = int'(required("range"));
        if (!$value$plusargs("log=%s", log_name))
            $fatal(1, "give +log=FILE");
        log_file = $fopen(log_name, "w");
        if (log_file == 0)
            $fatal(1, "can't write %s", log_name);

        en = 1'b0;
        range_sel = span[0];
        #(period_ps / 4) en = 1'b1;
    end

    // reference, with its step
    initial begin
        #(period_ps);
        while ($realtime < stop_ps) begin
            ref_clk = 1'b1;
            #(period_ps / 2) ref_clk = 1'b0;
            if ($realtime < step_at_ps && $realtime + period_ps / 2 >= step_at_ps) begin
                period_ps = period_ps / (1.0 + frequency_step);
                #(period_ps / 2 + phase_step_ps);
            end else begin
                #(period_ps / 2);
            end
        end
        $fclose(log_file);
        $finish;
    end

    // edges for the phase error, and the control voltage at each REF edge
    always @(posedge ref_clk) $fdisplay(log_file, "ref %.3f %.6f", $realtime, v_ctrl);
    always @(posedge fb_clk) $fdisplay(log_file, "fb %.3f", $realtime);

    // the control voltage on a fine grid, for its ripple
    initial begin
        #(sample_from_ps);
        while ($realtime < sample_to_ps) begin
            $fdisplay(log_file, "v %.3f %.9f", $realtime, v_ctrl);
            #(SAMPLE_PS);
        end
    end

endmodule
