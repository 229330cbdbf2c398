`timescale 1ns / 1ps

module reset_tb;

    logic ref_clk = 1'b0;
    logic running = 1'b0;
    logic en;
    logic range_sel;

    logic pfd_en;
    logic bias_en;
    logic range_out;

    int unknown = 0;

    always #1 if (running) ref_clk = !ref_clk;

    chasp_ctrl dut (
        .ref_clk(ref_clk),
        .en(en),
        .range_sel(range_sel),
        .pfd_en(pfd_en),
        .bias_en(bias_en),
        .range_out(range_out)
    );

    task automatic count_unknown(input string when_taken);
        if ($isunknown(pfd_en)) report("pfd_en", when_taken);
        if ($isunknown(bias_en)) report("bias_en", when_taken);
        if ($isunknown(range_out)) report("range_out", when_taken);
    endtask

    task automatic report(input string output_name, input string when_taken);
        unknown++;
        $display("%s unknown %s", output_name, when_taken);
    endtask

    initial begin
        // EN pulled low from power-up with REF stopped: the clear alone
        #1 en = 1'b0;
        range_sel = 1'b1;
        #2;
        count_unknown("with EN low and REF stopped");

        // the first REF edges with EN low
        running = 1'b1;
        repeat (3) @(posedge ref_clk);
        #0.2;
        count_unknown("after REF edges with EN low");

        // EN high and the first edges
        @(negedge ref_clk);
        #0.4 en = 1'b1;
        for (int edge_count = 1; edge_count <= 3; edge_count++) begin
            @(posedge ref_clk);
            #0.2;
            count_unknown($sformatf("after REF edge %0d with EN high", edge_count));
            @(negedge ref_clk);
            #0.2;
            count_unknown($sformatf("after falling REF edge %0d with EN high", edge_count));
        end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
