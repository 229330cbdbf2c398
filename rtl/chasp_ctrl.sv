module chasp_ctrl #(
    parameter int HOLD_CYCLES = 96
) (
    input  logic ref_clk,
    input  logic en,
    input  logic range_sel,
    output logic pfd_en,
    output logic bias_en,
    output logic range_out
);

    localparam int COUNT_BITS = $clog2(HOLD_CYCLES);

    // enable synchroniser
    // EN low clears every flop at once; its rising edge reaches the legs two REF edges later.
    logic en_meta;
    logic en_sync;

    always_ff @(posedge ref_clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    assign bias_en = en_sync;

    // enable hold
    logic [COUNT_BITS-1:0] count;
    logic done;

    always_ff @(posedge ref_clk or negedge en) begin
        if (!en) begin
            count <= '0;
            done  <= 1'b0;
        end else if (en_sync && !done) begin
            count <= count + 1'b1;
            done  <= (count == COUNT_BITS'(HOLD_CYCLES - 1));
        end
    end

    assign pfd_en = done;

    // range synchroniser
    // The second stage samples on the falling REF edge, so a change reaches the legs half a
    // cycle away from the pump pulses. It leaves about 0.6 ns for a metastable first stage to resolve.
    logic range_meta;

    always_ff @(posedge ref_clk or negedge en) begin
        if (!en) range_meta <= 1'b0;
        else     range_meta <= range_sel;
    end

    always_ff @(negedge ref_clk or negedge en) begin
        if (!en) range_out <= 1'b0;
        else     range_out <= range_meta;
    end

endmodule
