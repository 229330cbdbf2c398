`timescale 1ps/1fs

module chasp_div #(
    parameter int RATIO = 25
) (
    input  logic clk,
    output logic div_clk
);

    int count = 0;

    initial div_clk = 1'b0;

    // rises on the first input edge of each group of RATIO
    always @(posedge clk) begin
        count   <= (count == RATIO - 1) ? 0 : count + 1;
        div_clk <= (count == RATIO - 1) || (count < RATIO / 2 - 1);
    end

endmodule
