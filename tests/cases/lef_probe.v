module lef_probe (
  input wire A,
  input wire VPW
);
endmodule
