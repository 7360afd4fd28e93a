`timescale 1ns/1ps

module tb_chain;
  parameter real LIMIT = 0.204;
  localparam real LOW = 2 * LIMIT;
  localparam real HIGH = 2.0;
  localparam real DELTA = 0.5;
  // the encoder's rails fall one gate delay after CK, as a driving stage's do
  localparam real LAG = 0.07;
  localparam CYCLES = 8;
  localparam [CYCLES-1:0] BITS = 8'b10110010;

  reg ck = 0, a = 0, a_n = 0;
  wire [4:0] y, y_n;
  integer cycle, errors = 0, falls = 0;
  reg first;

  assign y[0] = a;
  assign y_n[0] = a_n;

  ectel_buf_1 stage1 (.Y(y[1]), .Y_N(y_n[1]), .A(y[0]), .A_N(y_n[0]), .CK(ck), .VPW(1'b0));
  ectel_buf_1 stage2 (.Y(y[2]), .Y_N(y_n[2]), .A(y[1]), .A_N(y_n[1]), .CK(ck), .VPW(1'b0));
  ectel_buf_1 stage3 (.Y(y[3]), .Y_N(y_n[3]), .A(y[2]), .A_N(y_n[2]), .CK(ck), .VPW(1'b0));
  ectel_buf_1 stage4 (.Y(y[4]), .Y_N(y_n[4]), .A(y[3]), .A_N(y_n[3]), .CK(ck), .VPW(1'b0));

  // any x or z on any rail once CK has first risen
  always @(y or y_n)
    if ($realtime >= 1 && (^y === 1'bx || ^y_n === 1'bx)) begin
      $display("x at %.3f ns: Y %b Y_N %b", $realtime, y, y_n);
      errors = errors + 1;
    end

  always @(negedge ck) falls = falls + 1;

  // the first rail of the last stage carries the value
  always @(posedge y[4]) if (y_n[4] === 1'b0) first = 1'b1;
  always @(posedge y_n[4]) if (y[4] === 1'b0) first = 1'b0;

  initial begin
    #1;
    for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
      ck = 1;
      first = 1'bx;
      #0.1 if (BITS[cycle]) a = 1; else a_n = 1;
      #(DELTA) a = 1; a_n = 1;
      #(HIGH - DELTA - 0.1);
      if (first !== BITS[cycle] || y[4:1] !== 4'b1111 || y_n[4:1] !== 4'b1111) begin
        $display("cycle %0d: first rail %b, rails %b %b, expected %b", cycle, first, y, y_n, BITS[cycle]);
        errors = errors + 1;
      end
      ck = 0;
      #(LAG) a = 0; a_n = 0;
      #(LOW - LAG - 0.001);
      if (y[4:1] !== 4'b0000 || y_n[4:1] !== 4'b0000) begin
        $display("cycle %0d: rails %b %b at the end of the low phase", cycle, y, y_n);
        errors = errors + 1;
      end
      #0.001;
    end
    ck = 1;
    #1 $display("%0d CK falls, low phase %.3f ns, %0d errors", falls, LOW, errors);
    $finish;
  end
endmodule
