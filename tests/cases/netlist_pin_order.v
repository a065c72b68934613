// ----------------------------------------------------------------------------
// netlist_pin_order.v   cells whose pins are listed out of order
// ----------------------------------------------------------------------------

module pin_order(a, b, c, clk, rst_n, q, y);
  input a;
  input b;
  input c;
  input clk;
  input rst_n;
  output q;
  output y;
  wire n1;
  wire n2;

  sg13g2_a21oi_1 u_gate (
    .B1(c),
    .Y(n1),
    .A2(b),
    .A1(a)
  );
  sg13g2_inv_1 u_inv (.Y(y), .A(n1));
  sg13g2_dfrbpq_1 u_flop (
    .RESET_B(rst_n),
    .Q(q),
    .D(n2),
    .CLK(clk)
  );
  sg13g2_nor2b_1 u_nor (.B_N(a), .Y(n2), .A(n1));
endmodule
