module pulse_case (clk, rst_n, d, q, q_late, tied);
  input clk;
  input rst_n;
  input d;
  output q;
  output q_late;
  output tied;
  wire [1:0] stage;
  wire \clk_buf/x ;
  wire one;

  sg13g2_buf_1 clkbuf (.A(clk), .X(\clk_buf/x ));
  sg13g2_dfrbp_1 \first[0]  (.CLK(\clk_buf/x ), .D(d), .RESET_B(rst_n), .Q(stage[0]), .Q_N());
  sg13g2_dfrbpq_1 second (.CLK(\clk_buf/x ),
    .D(stage[0]),
    .RESET_B(one),
    .Q(stage[1]),
    .VDD(VDD),
    .VSS(VSS));
  sg13g2_tiehi tie (.L_HI(one));
  sg13g2_inv_1 late (.A(stage[1]), .Y(q_late));
  /* a constant pin */
  sg13g2_nand2_1 gate (.A(1'b1), .B(stage[1]), .Y(tied));
  sg13g2_fill_1 filler ();
  sg13g2_decap_4 decap (.VDD(VDD), .VSS(VSS));
  assign q = stage[0];
endmodule
