// ----------------------------------------------------------------------------
// netlist_bus_alias.v   buses, aliases, constants and escaped names
// ----------------------------------------------------------------------------

module bus_alias(sel, data, \flag.in , code, mirror, zero);
  input [1:0] sel;
  input [3:0] data;
  input \flag.in ;
  output [2:0] code;
  output [1:0] mirror;
  output zero;
  wire [2:0] result;
  wire [1:0] pair;
  wire low;
  wire spare;

  // mirror takes pair in reversed bit order
  assign code = result;
  assign {mirror[0], mirror[1]} = pair;
  assign zero = 1'b0;
  assign low = 1'b0;

  sg13g2_nand2_1 u0 (.A(sel[0]), .B(data[3]), .Y(result[0]));
  sg13g2_nor2_1 u1 (.A(sel[1]), .B(\flag.in ), .Y(result[1]));
  sg13g2_and2_1 u2 (.A(data[0]), .B(low), .X(result[2]));
  sg13g2_inv_1 \u3.inv  (.A(data[1]), .Y(pair[1]));
  sg13g2_inv_1 u4 (.A(data[2]), .Y(pair[0]));
  sg13g2_mux2_1 u5 (.S(sel[1]), .A1(1'b1), .A0(data[2]), .X(spare));
endmodule
