// Two inverters, for the tap policy of the flow.
module cellwall (a, y);
  input a;
  output y;

  wire a_n;

  JU_INV_X1 inv0 (.A(a), .Y(a_n));
  JU_INV_X1 inv1 (.A(a_n), .Y(y));
endmodule
