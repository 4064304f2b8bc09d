// One NAND2 and two inverters, for a core too narrow for the NAND2.
module cellwall (a_t, a_f, a_v, b_t, b_f, b_v, s_t, s_f, s_v, a, y);
  input a_t;
  input a_f;
  input a_v;
  input b_t;
  input b_f;
  input b_v;
  output s_t;
  output s_f;
  output s_v;
  input a;
  output y;

  wire a_n;

  JU_BSTTL_NAND2_X1 nand2 (.A_T(a_t), .A_F(a_f), .A_V(a_v), .B_T(b_t), .B_F(b_f), .B_V(b_v),
                           .S_T(s_t), .S_F(s_f), .S_V(s_v));
  JU_INV_X1 inv0 (.A(a), .Y(a_n));
  JU_INV_X1 inv1 (.A(a_n), .Y(y));
endmodule
