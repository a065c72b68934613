// ----------------------------------------------------------------------------
// netlist_garbled.v   instance with a missing comma between pins
// ----------------------------------------------------------------------------

module garbled(a, y);
  input a;
  output y;

  sg13g2_inv_1 u0 (.A(a) .Y(y));
endmodule
