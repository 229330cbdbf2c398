`timescale 1ns / 1ps

module ctrl_tb;

    localparam int HOLD_CYCLES = 96;
    localparam realtime HALF_PERIOD = 1.0;
    localparam realtime SETTLE = 0.2;

    logic clock = 1'b0;
    logic ref_clk = 1'b0;
    logic fb_clk = 1'b0;
    logic en = 1'b0;
    logic range_sel = 1'b0;
    logic running = 1'b1;
    realtime ref_delay = 0.0;
    realtime fb_delay = 0.0;

    logic pfd_en;
    logic bias_en;
    logic range_out;

    int failures = 0;
    realtime last_rise = -1.0;
    realtime last_fall = -1.0;

    // clocks
    // REF and FB follow one clock, which keeps its level while stopped, so that FB can lead as well as lag.
    always #(HALF_PERIOD) if (running) clock = !clock;
    always @(clock) ref_clk <= #(ref_delay) clock;
    always @(clock) fb_clk <= #(fb_delay) clock;
    always @(posedge ref_clk) last_rise = $realtime;
    always @(negedge ref_clk) last_fall = $realtime;

    chasp_ctrl dut (
        .ref_clk(ref_clk),
        .en(en),
        .range_sel(range_sel),
        .pfd_en(pfd_en),
        .bias_en(bias_en),
        .range_out(range_out)
    );

    task automatic phase_error(input realtime error);
        ref_delay = error < 0.0 ? -error : 0.0;
        fb_delay = error > 0.0 ? error : 0.0;
    endtask

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

`ifdef WITH_MODEL
    real v_out = 0.55;
    real i_out;
    real charge = 0.0;
    real last_current = 0.0;
    realtime last_change = 0.0;

    chasp model (
        .ref_clk(ref_clk),
        .fb_clk(fb_clk),
        .en(en),
        .range_sel(range_sel),
        .v_out(v_out),
        .i_out(i_out)
    );

    // the model's pump and its copy of the logic
    always @(i_out) begin
        check(pfd_en || i_out == 0.0, $sformatf("model pumps %g A while its pfd is held or EN is low", i_out));
        charge += last_current * ($realtime - last_change) * 1e-9;
        last_current = i_out;
        last_change = $realtime;
    end

    function automatic real charge_now();
        return charge + last_current * ($realtime - last_change) * 1e-9;
    endfunction

    always @(posedge ref_clk or negedge ref_clk) begin
        #(SETTLE);
        check(model.ctrl.pfd_en === pfd_en && model.ctrl.bias_en === bias_en && model.ctrl.range_out === range_out,
              "the model's chasp_ctrl differs from chasp_ctrl");
    end

    // mean pump current over the error, from the charge of 8 cycles at a fixed error
    task automatic pump_current(input realtime error, input string label, input real low, input real high);
        real start;
        real current;
        phase_error(error);
        repeat (4) @(posedge ref_clk);
        start = charge_now();
        repeat (8) @(posedge ref_clk);
        current = (charge_now() - start) / 8 / (error * 1e-9);
        check(current > low && current < high, $sformatf("%s: %g A over the error, expected %g to %g A", label, current, low, high));
        phase_error(0.0);
    endtask

    task automatic model_after_hold();
        pump_current(0.3, "high range, FB lagging 300 ps", 70e-6, 130e-6);
        pump_current(-0.3, "high range, FB leading 300 ps", 70e-6, 130e-6);
        range_sel = 1'b0;
        repeat (3) @(posedge ref_clk);
        pump_current(0.3, "low range, FB lagging 300 ps", 17.5e-6, 32.5e-6);
        range_sel = 1'b1;
        repeat (3) @(posedge ref_clk);
    endtask
`endif

    // outputs only move at their own edges while enabled
    always @(range_out) if (en) check(!ref_clk && $realtime - last_fall < 0.5, "range_out moved away from a falling REF edge");
    always @(posedge pfd_en) check(ref_clk && $realtime - last_rise < 0.5, "pfd_en rose away from a rising REF edge");
    always @(posedge bias_en) check(ref_clk && $realtime - last_rise < 0.5, "bias_en rose away from a rising REF edge");

    // EN low cuts every output at once
    always @(negedge en) begin
        #0.001;
        check(!pfd_en && !bias_en && !range_out, "an output still high 1 ps after EN fell");
`ifdef WITH_MODEL
        check(i_out == 0.0, $sformatf("model still pumps %g A 1 ps after EN fell", i_out));
`endif
    end

    // a RANGE change waits for a rising REF edge, then reaches range_out at the next falling edge
    task automatic range_step(input string label);
        logic old_level;
        logic new_level;
        old_level = range_out;
        check(old_level === range_sel, $sformatf("%s: range_out %b differs from RANGE %b before the step", label, old_level, range_sel));
        range_sel = !range_sel;
        new_level = range_sel;
        @(posedge ref_clk);
        #0.001;
        check(range_out === old_level, $sformatf("%s: range_out moved before its synchroniser took RANGE", label));
        @(negedge ref_clk);
        #(SETTLE);
        check(range_out === new_level, $sformatf("%s: range_out %b after the falling edge that applies it", label, range_out));
    endtask

    // with REF stopped a RANGE change waits, and takes its two edges once REF runs again
    task automatic range_waits(input logic level, input string label);
        logic held;
        if (level) @(posedge ref_clk);
        else @(negedge ref_clk);
        #0.1 running = 1'b0;
        held = range_out;
        range_sel = !range_sel;
        #50;
        check(range_out === held, $sformatf("%s: range_out moved", label));
        check(pfd_en === 1'b1 && bias_en === 1'b1, $sformatf("%s: an enable dropped", label));
        running = 1'b1;
        @(posedge ref_clk);
        #0.001;
        check(range_out === held, $sformatf("%s: range_out moved before its synchroniser took RANGE", label));
        @(negedge ref_clk);
        #(SETTLE);
        check(range_out === range_sel, $sformatf("%s: range_out %b after the falling edge that applies it", label, range_out));
    endtask

    // EN rises between REF edges; bias_en follows at the second rising edge and pfd_en 96 cycles later
    task automatic enable_hold(input string label, input bit step_range);
        @(negedge ref_clk);
        #0.4 en = 1'b1;
        for (int edge_count = 1; edge_count <= HOLD_CYCLES + 4; edge_count++) begin
            @(posedge ref_clk);
            #(SETTLE);
            check(bias_en === (edge_count >= 2), $sformatf("%s: bias_en %b after REF edge %0d", label, bias_en, edge_count));
            check(pfd_en === (edge_count >= HOLD_CYCLES + 2), $sformatf("%s: pfd_en %b after REF edge %0d", label, pfd_en, edge_count));
            if (step_range && (edge_count == 20 || edge_count == 60)) begin
                fork
                    range_step($sformatf("%s, RANGE during the hold", label));
                join_none
            end
        end
    endtask

    initial begin
        // reset
        range_sel = 1'b1;
        repeat (3) @(posedge ref_clk);
        #(SETTLE);
        check(pfd_en === 1'b0 && bias_en === 1'b0 && range_out === 1'b0, "an output is not low with EN low");

        // enable hold
        phase_error(0.3);
        enable_hold("first enable", 1'b0);
        check(range_out === 1'b1, "range_out did not take RANGE during the hold");

        // RANGE just after a rising edge, where the latency is longest, and just before a falling edge
        phase_error(0.0);
        range_step("RANGE after a rising edge");
        @(posedge ref_clk);
        #0.05;
        range_step("RANGE after a rising edge");
        @(posedge ref_clk);
        #0.9;
        range_step("RANGE before a falling edge");
        @(posedge ref_clk);
        #1.95;
        range_step("RANGE before a rising edge");

`ifdef WITH_MODEL
        model_after_hold();
`endif

        // REF stopped low, then high: RANGE waits
        range_waits(1'b0, "REF stopped low");
        range_waits(1'b1, "REF stopped high");

        // EN falls during an up pulse
        phase_error(0.3);
        repeat (4) @(posedge ref_clk);
        #0.1 en = 1'b0;
        repeat (10) @(posedge ref_clk);
        #(SETTLE);
        check(!pfd_en && !bias_en && !range_out, "an output rose again with EN low");

        // enable again, with RANGE stepped during the hold
        enable_hold("second enable", 1'b1);
        phase_error(0.0);
        repeat (4) @(posedge ref_clk);

`ifndef WITH_MODEL
        failures++;
        $display("FAIL: model/chasp.sv is absent, so the model part did not run");
`endif
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #20000;
        $display("FAIL: the bench did not finish within 20 us");
        $fatal(1);
    end

endmodule
