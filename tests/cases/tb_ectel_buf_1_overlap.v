`timescale 1ns/1ps

module tb_overlap;
  parameter real LIMIT = 0.204;
  parameter real FALL_AT = 1.0;
  localparam real LOW = 2 * LIMIT;
  localparam real HIGH = 2.0;

  reg ck = 0, a = 0, a_n = 0;
  wire y, y_n;
  real fell = 0, first_x = -1, last_x = -1;
  integer errors = 0;

  ectel_buf_1 dut (.Y(y), .Y_N(y_n), .A(a), .A_N(a_n), .CK(ck), .VPW(1'b0));

  // x on either rail, timed from the CK fall
  always @(y or y_n)
    if (fell > 0 && (y === 1'bx || y_n === 1'bx)) begin
      if (first_x < 0) first_x = $realtime - fell;
    end else if (first_x >= 0 && last_x < 0) begin
      last_x = $realtime - fell;
    end

  // rail A stays high FALL_AT ns after CK falls, A_N falls with CK
  initial begin
    #1 ck = 1;
    #0.1 a = 1;
    #0.4 a_n = 1;
    #(HIGH - 0.5) ck = 0; a_n = 0; fell = $realtime;
    fork
      if (FALL_AT < LOW) #(FALL_AT) a = 0;
      #(LIMIT / 2) if (y !== 1'b0 || y_n !== 1'b0) begin
        $display("rails %b %b at half the limit, expected 0 0", y, y_n);
        errors = errors + 1;
      end
    join
    #(fell + LOW - $realtime) ck = 1;
    #0.5 a = 0;
    #0.5 if (y !== 1'b0 || y_n !== 1'b0) begin
      $display("rails %b %b after the next evaluation, expected 0 0", y, y_n);
      errors = errors + 1;
    end
    if (first_x < 0)
      $display("no x, low phase %.3f ns", LOW);
    else
      $display("x from %.3f to %.3f ns after CK fell, low phase %.3f ns", first_x, last_x, LOW);
    $display("%0d errors", errors);
    $finish;
  end
endmodule
