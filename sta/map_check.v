// ----------------------------------------------------------------------------
// map_check.v  small design mapped onto each written Liberty
// ----------------------------------------------------------------------------
module map_check (a, b, c, select, low, high, first, second, and_or_invert, multiplexer, not_and);
  input  a, b, c, select, low, high, first, second;
  output and_or_invert, multiplexer, not_and;

  assign and_or_invert = !((a & b) | c);
  assign multiplexer   = select ? high : low;
  assign not_and       = !(first & second);
endmodule
