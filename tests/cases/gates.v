// ============================================================================
// gates.v  one gate output and one registered output
// ============================================================================

module tiny(clk, rst_n, a, b, y, q);
  input clk;
  input rst_n;
  input a;
  input b;
  output y;
  output q;
  wire n1;
  wire n2;
  sg13g2_nand2_1 _1_ (.B(b), .A(a), .Y(n1));
  sg13g2_inv_1 _2_ (.A(n1), .Y(n2));
  sg13g2_dfrbpq_1 _3_ (.RESET_B(rst_n), .D(n2), .CLK(clk), .Q(q));
  assign y = n2;
endmodule
