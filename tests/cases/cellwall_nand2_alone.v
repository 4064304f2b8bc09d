// One NAND2 and nothing else, for the narrowest row that holds it.
module cellwall (a_t, a_f, a_v, b_t, b_f, b_v, s_t, s_f, s_v);
  input a_t;
  input a_f;
  input a_v;
  input b_t;
  input b_f;
  input b_v;
  output s_t;
  output s_f;
  output s_v;

  JU_BSTTL_NAND2_X1 nand2 (.A_T(a_t), .A_F(a_f), .A_V(a_v), .B_T(b_t), .B_F(b_f), .B_V(b_v),
                           .S_T(s_t), .S_F(s_f), .S_V(s_v));
endmodule
