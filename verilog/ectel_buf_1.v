`timescale 1ns/1ps

module ectel_buf_1 (Y, Y_N, A, A_N, CK, VPW);
  output Y, Y_N;
  input A, A_N, CK, VPW;

  // a data rail still high while CK is low fights the precharge
  wire overlap = !CK & (A | A_N);

  assign Y = overlap ? 1'bx : CK & A;
  assign Y_N = overlap ? 1'bx : CK & A_N;
endmodule
