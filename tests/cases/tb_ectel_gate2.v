`timescale 1ns/1ps

// every value in both orders of arrival, then one rail held high in the low phase
module tb_gate2;
  parameter XOR = 0;
  parameter real LIMIT = 0.204;

  reg ck = 0, a = 0, a_n = 0, b = 0, b_n = 0;
  wire y, y_n;
  integer errors = 0, value, order, expected;

  `CELL dut (.Y(y), .Y_N(y_n), .A(a), .A_N(a_n), .B(b), .B_N(b_n), .CK(ck), .VPW(1'b0));

  task check(input want_y, input want_y_n, input [8*24-1:0] step);
    if (y !== want_y || y_n !== want_y_n) begin
      $display("value %0d order %0d after %0s: rails %b %b, expected %b %b",
               value, order, step, y, y_n, want_y, want_y_n);
      errors = errors + 1;
    end
  endtask

  task rail(input pair, input level);
    if (pair == 0) begin
      if (level) a = 1; else a_n = 1;
    end else begin
      if (level) b = 1; else b_n = 1;
    end
  endtask

  initial begin
    for (value = 0; value < 4; value = value + 1)
      for (order = 0; order < 2; order = order + 1) begin
        expected = XOR ? value[1] ^ value[0] : value[1] & value[0];
        #1 ck = 1;
        #0.5 check(0, 0, "CK");
        rail(order, order ? value[0] : value[1]);
        #0.5 check(0, 0, "one pair");
        rail(!order, order ? value[1] : value[0]);
        #0.5 check(expected, !expected, "first wave");
        rail(order, order ? !value[0] : !value[1]);
        rail(!order, order ? !value[1] : !value[0]);
        #0.5 check(1, 1, "second wave");
        ck = 0; a = 0; a_n = 0; b = 0; b_n = 0;
        #0.5 check(0, 0, "precharge");
      end

    // B_N held high past the limit fights the precharge
    value = 4;
    order = 0;
    #1 ck = 1;
    #0.5 b_n = 1;
    #0.5 a_n = 1;
    #0.5 ck = 0; a_n = 0;
    #(LIMIT / 2) check(0, 0, "half the limit");
    #(LIMIT) if (y !== 1'bx || y_n !== 1'bx) begin
      $display("rails %b %b with B_N high past the limit, expected x x", y, y_n);
      errors = errors + 1;
    end
    b_n = 0;
    #1 ck = 1;
    #0.5 check(0, 0, "the next evaluation");
    $display("%0d errors", errors);
    $finish;
  end
endmodule
