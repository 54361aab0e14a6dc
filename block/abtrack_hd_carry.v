// Four-bit dual-rail carry chain of abtrack_hd

// Each bit takes a, b and a generate input g, makes them dual-rail with
// inv_1, and gives the propagate p = a ^ b, the next carry (p & c) | g and
// the sum p ^ c. Every signal between cells travels as a rail pair, and the
// chain ends in both rails of the carry out. The flow inserts the taps.
module abtrack_hd_carry (a, b, g, ci, s, s_n, co, co_n);
    input [3:0] a;
    input [3:0] b;
    input [3:0] g;
    input ci;
    output [3:0] s;
    output [3:0] s_n;
    output co;
    output co_n;

    wire [3:0] a_n;
    wire [3:0] b_n;
    wire [3:0] g_n;
    wire [3:0] p;
    wire [3:0] p_n;
    wire [3:1] c;
    wire [3:0] c_n;

    // Carry in
    abtrack_hd__inv_1 ci_inverter (.A(ci), .Y(c_n[0]));

    // Bit 0
    abtrack_hd__inv_1 a0_inverter (.A(a[0]), .Y(a_n[0]));
    abtrack_hd__inv_1 b0_inverter (.A(b[0]), .Y(b_n[0]));
    abtrack_hd__inv_1 g0_inverter (.A(g[0]), .Y(g_n[0]));
    abtrack_hd__dcvs_xor2_1 p0_xor (.A(a[0]), .A_N(a_n[0]), .B(b[0]), .B_N(b_n[0]),
        .X(p[0]), .X_N(p_n[0]));
    abtrack_hd__dcvs_ao21_1 c1_ao21 (.A1(p[0]), .A1_N(p_n[0]), .A2(ci), .A2_N(c_n[0]),
        .B1(g[0]), .B1_N(g_n[0]), .X(c[1]), .X_N(c_n[1]));
    abtrack_hd__dcvs_xor2_1 s0_xor (.A(p[0]), .A_N(p_n[0]), .B(ci), .B_N(c_n[0]),
        .X(s[0]), .X_N(s_n[0]));

    // Bit 1
    abtrack_hd__inv_1 a1_inverter (.A(a[1]), .Y(a_n[1]));
    abtrack_hd__inv_1 b1_inverter (.A(b[1]), .Y(b_n[1]));
    abtrack_hd__inv_1 g1_inverter (.A(g[1]), .Y(g_n[1]));
    abtrack_hd__dcvs_xor2_1 p1_xor (.A(a[1]), .A_N(a_n[1]), .B(b[1]), .B_N(b_n[1]),
        .X(p[1]), .X_N(p_n[1]));
    abtrack_hd__dcvs_ao21_1 c2_ao21 (.A1(p[1]), .A1_N(p_n[1]), .A2(c[1]), .A2_N(c_n[1]),
        .B1(g[1]), .B1_N(g_n[1]), .X(c[2]), .X_N(c_n[2]));
    abtrack_hd__dcvs_xor2_1 s1_xor (.A(p[1]), .A_N(p_n[1]), .B(c[1]), .B_N(c_n[1]),
        .X(s[1]), .X_N(s_n[1]));

    // Bit 2
    abtrack_hd__inv_1 a2_inverter (.A(a[2]), .Y(a_n[2]));
    abtrack_hd__inv_1 b2_inverter (.A(b[2]), .Y(b_n[2]));
    abtrack_hd__inv_1 g2_inverter (.A(g[2]), .Y(g_n[2]));
    abtrack_hd__dcvs_xor2_1 p2_xor (.A(a[2]), .A_N(a_n[2]), .B(b[2]), .B_N(b_n[2]),
        .X(p[2]), .X_N(p_n[2]));
    abtrack_hd__dcvs_ao21_1 c3_ao21 (.A1(p[2]), .A1_N(p_n[2]), .A2(c[2]), .A2_N(c_n[2]),
        .B1(g[2]), .B1_N(g_n[2]), .X(c[3]), .X_N(c_n[3]));
    abtrack_hd__dcvs_xor2_1 s2_xor (.A(p[2]), .A_N(p_n[2]), .B(c[2]), .B_N(c_n[2]),
        .X(s[2]), .X_N(s_n[2]));

    // Bit 3
    abtrack_hd__inv_1 a3_inverter (.A(a[3]), .Y(a_n[3]));
    abtrack_hd__inv_1 b3_inverter (.A(b[3]), .Y(b_n[3]));
    abtrack_hd__inv_1 g3_inverter (.A(g[3]), .Y(g_n[3]));
    abtrack_hd__dcvs_xor2_1 p3_xor (.A(a[3]), .A_N(a_n[3]), .B(b[3]), .B_N(b_n[3]),
        .X(p[3]), .X_N(p_n[3]));
    abtrack_hd__dcvs_ao21_1 c4_ao21 (.A1(p[3]), .A1_N(p_n[3]), .A2(c[3]), .A2_N(c_n[3]),
        .B1(g[3]), .B1_N(g_n[3]), .X(co), .X_N(co_n));
    abtrack_hd__dcvs_xor2_1 s3_xor (.A(p[3]), .A_N(p_n[3]), .B(c[3]), .B_N(c_n[3]),
        .X(s[3]), .X_N(s_n[3]));
endmodule
