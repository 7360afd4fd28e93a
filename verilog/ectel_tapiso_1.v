`timescale 1ns/1ps

module ectel_tapiso_1 (VPW);
  input VPW;
endmodule
