// ============================================================================
// registered.v  two registered outputs behind two gates
// ============================================================================

module pair(clk, rst_n, a, b, q0, q1);
  input clk;
  input rst_n;
  input a;
  input b;
  output q0;
  output q1;
  wire n1;
  wire n2;
  sg13g2_nand2_1 _1_ (.A(a), .B(b), .Y(n1));
  sg13g2_inv_1 _2_ (.A(n1), .Y(n2));
  sg13g2_dfrbpq_1 _3_ (.CLK(clk), .D(n2), .RESET_B(rst_n), .Q(q0));
  sg13g2_dfrbpq_1 _4_ (.CLK(clk), .D(n1), .RESET_B(rst_n), .Q(q1));
endmodule
