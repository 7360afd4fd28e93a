`timescale 1ns/1ps

module ectel_buf_1 (Y, Y_N, A, A_N, CK, VPW);
  output Y, Y_N;
  input A, A_N, CK, VPW;

  // a data rail still high while CK is low fights the precharge
  wire overlap = !CK & (A | A_N);

  assign Y = overlap ? 1'bx : CK & A;
  assign Y_N = overlap ? 1'bx : CK & A_N;

  // specify block written by char/specify.py from lib/ectel_typ_1p20V_25C.lib
  specify
    (A => Y) = 0.0779;
    (A_N => Y_N) = 0.0778;
    (CK => Y) = (0.0764, 0.0716);
    (CK => Y_N) = (0.0763, 0.0716);
  endspecify
endmodule
