`timescale 1ns/1ps

module tb;
  reg a = 0, a_n = 0, ck = 0;
  wire y, y_n;
  integer errors = 0;

  ectel_buf_1 dut (.Y(y), .Y_N(y_n), .A(a), .A_N(a_n), .CK(ck), .VPW(1'b0));

  task expect(input real wait_ns, input exp_y, input exp_y_n);
    begin
      #(wait_ns);
      if (y !== exp_y || y_n !== exp_y_n) begin
        $display("mismatch at %0t: Y=%b Y_N=%b, expected %b %b", $time, y, y_n, exp_y, exp_y_n);
        errors = errors + 1;
      end
    end
  endtask

  initial begin
    expect(1, 0, 0);
    ck = 1; expect(1, 0, 0);
    a = 1; expect(1, 1, 0);
    a_n = 1; expect(1, 1, 1);
    ck = 0; a = 0; a_n = 0; expect(1, 0, 0);
    ck = 1; a_n = 1; expect(1, 0, 1);
    a = 1; expect(1, 1, 1);

    // both rails held high: low while CK is low, x past the limit until CK rises
    ck = 0; expect(dut.overlap_limit / 2, 0, 0);
    expect(dut.overlap_limit / 2 + 0.002, 1'bx, 1'bx);
    a = 0; a_n = 0; expect(1, 1'bx, 1'bx);
    ck = 1; expect(1, 0, 0);

    // a rail that rises late in the low phase
    ck = 0; expect(1, 0, 0);
    a_n = 1; expect(0.1, 1'bx, 1'bx);
    ck = 1; expect(1, 0, 1);
    ck = 0; a_n = 0; expect(1, 0, 0);
    $display("%0d errors", errors);
    $finish;
  end
endmodule
