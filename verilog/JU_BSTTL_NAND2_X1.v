// Balanced secure triple-track NAND2, zero in precharge.
module JU_BSTTL_NAND2_X1 (A_T, A_F, A_V, B_T, B_F, B_V, S_T, S_F, S_V);
  input A_T;
  input A_F;
  input A_V;
  input B_T;
  input B_F;
  input B_V;
  output S_T;
  output S_F;
  output S_V;

  assign S_T = A_V & B_V & (A_T & B_F | A_F & B_T | A_F & B_F);
  assign S_F = A_V & B_V & A_T & B_T;
  assign S_V = A_V & B_V;
endmodule
