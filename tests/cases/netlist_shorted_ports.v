// ----------------------------------------------------------------------------
// netlist_shorted_ports.v   output port assigned straight from an input
// ----------------------------------------------------------------------------

module shorted_ports(a, y, z);
  input a;
  output y;
  output z;

  assign z = a;
  sg13g2_inv_1 u0 (.A(a), .Y(y));
endmodule
