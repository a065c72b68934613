// ----------------------------------------------------------------------------
// netlist_unknown_cell.v   instance of a cell that the kit lacks
// ----------------------------------------------------------------------------

module unknown_cell(a, y);
  input a;
  output y;

  sg13g2_inv_3 u0 (.A(a), .Y(y));
endmodule
