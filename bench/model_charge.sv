`timescale 1ps/1fs

module model_charge;

    localparam real PERIOD_PS = 2000.0;
    localparam real WINDOW_LEAD_PS = 500.0;
    localparam int ENABLE_CYCLES = 110;
    localparam int MAX_ERRORS = 32;

    logic ref_clk = 1'b0;
    logic fb_clk = 1'b0;
    logic en;
    logic range_sel = 1'b1;
    real v_out;
    real i_out;

    chasp dut (
        .ref_clk  (ref_clk),
        .fb_clk   (fb_clk),
        .en       (en),
        .range_sel(range_sel),
        .v_out    (v_out),
        .i_out    (i_out)
    );

    // charge into OUT, exact for the model's stepwise current
    real charge = 0.0;
    real held_a = 0.0;
    real last_ps = 0.0;

    always @(i_out) begin
        charge  = charge + held_a * ($realtime - last_ps) * 1e-12;
        held_a  = i_out;
        last_ps = $realtime;
    end

    function automatic real charge_now;
        return charge + held_a * ($realtime - last_ps) * 1e-12;
    endfunction

    // one REF cycle with FB error_ps behind REF, and the charge of the window around it
    task automatic cycle(input real error_ps, output real window_c);
        real start_c;
        real ref_at;
        ref_at = $realtime + WINDOW_LEAD_PS;
        start_c = charge_now();
        fork
            begin
                #(WINDOW_LEAD_PS) ref_clk = 1'b1;
                #(PERIOD_PS / 2) ref_clk = 1'b0;
            end
            begin
                #(WINDOW_LEAD_PS + error_ps) fb_clk = 1'b1;
                #(PERIOD_PS / 2) fb_clk = 1'b0;
            end
            #(PERIOD_PS);
        join
        window_c = charge_now() - start_c;
    endtask

    int errors;
    int settle;
    real error_ps [MAX_ERRORS];
    real window_c;
    real given;
    int span;

    initial begin
        if (!$value$plusargs("errors=%d", errors) || errors < 1 || errors > MAX_ERRORS)
            $fatal(1, "give +errors=N, 1 to %0d", MAX_ERRORS);
        if (!$value$plusargs("settle=%d", settle) || settle < 0)
            $fatal(1, "give +settle=N");
        for (int k = 0; k < errors; k++) begin
            if (!$value$plusargs($sformatf("error_%0d=%%f", k), given))
                $fatal(1, "no +error_%0d", k);
            error_ps[k] = given;
        end
        if (!$value$plusargs("vout=%f", v_out))
            $fatal(1, "give +vout=V");

        // both ranges, each after the enable hold of chasp_ctrl
        for (span = 1; span >= 0; span--) begin
            en = 1'b0;
            range_sel = span[0];
            #(PERIOD_PS);
            en = 1'b1;
            repeat (ENABLE_CYCLES) cycle(0.0, window_c);
            if (dut.pfd_en !== 1'b1 || dut.range_out !== span[0])
                $fatal(1, "chasp_ctrl did not enable the pfd in range %0d", span);
            for (int k = 0; k < errors; k++) begin
                repeat (settle) cycle(error_ps[k], window_c);
                cycle(error_ps[k], window_c);
                $display("charge %0d %g %g", span, error_ps[k] * 1e-12, window_c);
            end
        end
        $display("reset_ps_used %g", dut.pfd.reset_ps);
        $finish;
    end

endmodule
