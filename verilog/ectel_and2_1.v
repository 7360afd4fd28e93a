`timescale 1ns/1ps

module ectel_and2_1 (Y, Y_N, A, A_N, B, B_N, CK, VPW);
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

  // each product term holds one rail of each pair, as the pull-down paths do,
  // so neither rail rises before both pairs carry a value
  assign Y = overlap & !CK ? 1'bx : CK & A & B;
  assign Y_N = overlap & !CK ? 1'bx : CK & (A_N & (B | B_N) | A & B_N);

  // specify block written by char/specify.py from ectel_typ_1p20V_25C.lib
  specify
    (A => Y) = 0.0786;
    (A => Y_N) = 0.0819;
    (A_N => Y_N) = 0.0901;
    (B => Y) = 0.0995;
    (B => Y_N) = 0.0977;
    (B_N => Y_N) = 0.0976;
    (CK => Y) = (0.0985, 0.0756);
    (CK => Y_N) = (0.0968, 0.0552);
  endspecify
endmodule
