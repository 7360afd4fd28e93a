module sg13g2_buf_1 (A, B, X);
  input A, B;
  output X;

  assign X = A & B;
endmodule
