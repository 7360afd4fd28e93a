`timescale 1ns/1ps

module char_probe (Y, A);
  output Y;
  input A;

  assign Y = A;

  // specify block written by char/specify.py from old.lib
  specify
    (A => Y) = (0.5000, 0.4000);
  endspecify
endmodule

module char_other (Y, A);
  output Y;
  input A;

  assign Y = A;
endmodule
