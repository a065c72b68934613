// ----------------------------------------------------------------------------
// netlist_open_pin.v   instance with an input pin left out
// ----------------------------------------------------------------------------

module open_pin(a, y);
  input a;
  output y;

  sg13g2_nand2_1 u0 (.A(a), .Y(y));
endmodule
