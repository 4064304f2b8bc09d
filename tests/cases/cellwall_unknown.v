// Wall with a cell that no LEF defines.
module cellwall (a, y);
  input a;
  output y;

  JU_NOKIT_X1 u0 (.A(a), .Y(y));
endmodule
