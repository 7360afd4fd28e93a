// TEL buffer chain and fan-out, an AND and an XOR on their rails, and a small CMOS path beside it
module ectel_core (
    input  CK,
    input  VPW,
    input  A0, A0_N,
    input  A1, A1_N,
    output Y0, Y0_N,
    output Y1, Y1_N,
    output Y2, Y2_N,
    output Y3, Y3_N,
    output Y4, Y4_N,
    output Y5, Y5_N,
    input  D0, D1,
    output Q
);

    wire c0, c0_n, c1, c1_n, c2, c2_n;
    wire f0, f0_n;
    wire x, x_buf;

    // chain of four
    ectel_buf_1 chain0 (.Y(c0), .Y_N(c0_n), .A(A0), .A_N(A0_N), .CK(CK), .VPW(VPW));
    ectel_buf_1 chain1 (.Y(c1), .Y_N(c1_n), .A(c0), .A_N(c0_n), .CK(CK), .VPW(VPW));
    ectel_buf_1 chain2 (.Y(c2), .Y_N(c2_n), .A(c1), .A_N(c1_n), .CK(CK), .VPW(VPW));
    ectel_buf_1 chain3 (.Y(Y0), .Y_N(Y0_N), .A(c2), .A_N(c2_n), .CK(CK), .VPW(VPW));

    // fan-out of three, the last one inverting by a rail swap
    ectel_buf_1 fan0 (.Y(f0), .Y_N(f0_n), .A(A1), .A_N(A1_N), .CK(CK), .VPW(VPW));
    ectel_buf_1 fan1 (.Y(Y1), .Y_N(Y1_N), .A(f0), .A_N(f0_n), .CK(CK), .VPW(VPW));
    ectel_buf_1 fan2 (.Y(Y2), .Y_N(Y2_N), .A(f0), .A_N(f0_n), .CK(CK), .VPW(VPW));
    ectel_buf_1 fan3 (.Y(Y3), .Y_N(Y3_N), .A(f0_n), .A_N(f0), .CK(CK), .VPW(VPW));

    // two-input cells fed by the chain and the fan-out
    ectel_and2_1 and0 (.Y(Y4), .Y_N(Y4_N), .A(c0), .A_N(c0_n), .B(f0), .B_N(f0_n), .CK(CK), .VPW(VPW));
    ectel_xor2_1 xor0 (.Y(Y5), .Y_N(Y5_N), .A(c1), .A_N(c1_n), .B(f0_n), .B_N(f0), .CK(CK), .VPW(VPW));

    // single-rail path in kit cells
    sg13g2_xor2_1 cmos0 (.X(x), .A(D0), .B(D1));
    sg13g2_buf_1 cmos1 (.X(x_buf), .A(x));
    sg13g2_inv_1 cmos2 (.Y(Q), .A(x_buf));

endmodule
