`timescale 1ns/1ps

module ectel_xor2_1 (Y, Y_N, A, A_N, B, B_N, CK, VPW);
  output Y, Y_N;
  input A, A_N, B, B_N, CK, VPW;

  // ns, written by char/specify.py from the slow Liberty
  parameter overlap_limit = 0.210;

  // a data rail high overlap_limit after CK fell outlasts any driver's
  // precharge and fights this one, so both rails are X until CK rises
  wire past_limit;
  reg overlap = 1'b0;

  assign #(overlap_limit, 0) past_limit = !CK;

  always @(past_limit or A or A_N or B or B_N)
    if (past_limit !== 1'b1)
      overlap = 1'b0;
    else if (A !== 1'b0 || A_N !== 1'b0 || B !== 1'b0 || B_N !== 1'b0)
      overlap = 1'b1;

  assign Y = overlap & !CK ? 1'bx : CK & (A & B_N | A_N & B);
  assign Y_N = overlap & !CK ? 1'bx : CK & (A & B | A_N & B_N);

  // specify block written by char/specify.py from ectel_typ_1p20V_25C.lib
  specify
    (A => Y) = 0.0901;
    (A => Y_N) = 0.0916;
    (A_N => Y) = 0.0892;
    (A_N => Y_N) = 0.0889;
    (B => Y) = 0.0937;
    (B => Y_N) = 0.0930;
    (B_N => Y) = 0.0944;
    (B_N => Y_N) = 0.0935;
    (CK => Y) = (0.0928, 0.0597);
    (CK => Y_N) = (0.0929, 0.0595);
  endspecify
endmodule
