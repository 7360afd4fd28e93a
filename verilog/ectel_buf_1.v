`timescale 1ns/1ps

module ectel_buf_1 (Y, Y_N, A, A_N, CK, VPW);
  output Y, Y_N;
  input A, A_N, CK, VPW;

  // ns, written by char/specify.py from the slow Liberty
  parameter overlap_limit = 0.210;

  // a data rail high overlap_limit after CK fell outlasts any driver's
  // precharge and fights this one, so both rails are X until CK rises
  wire past_limit;
  reg overlap = 1'b0;

  assign #(overlap_limit, 0) past_limit = !CK;

  always @(past_limit or A or A_N)
    if (past_limit !== 1'b1)
      overlap = 1'b0;
    else if (A !== 1'b0 || A_N !== 1'b0)
      overlap = 1'b1;

  assign Y = overlap & !CK ? 1'bx : CK & A;
  assign Y_N = overlap & !CK ? 1'bx : CK & A_N;

  // specify block written by char/specify.py from ectel_typ_1p20V_25C.lib
  specify
    (A => Y) = 0.0796;
    (A_N => Y_N) = 0.0796;
    (CK => Y) = (0.0780, 0.0634);
    (CK => Y_N) = (0.0780, 0.0634);
  endspecify
endmodule
