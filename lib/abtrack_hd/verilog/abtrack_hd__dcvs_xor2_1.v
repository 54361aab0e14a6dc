// abtrack_hd__dcvs_xor2_1 functional model
// Written by char/characterise.tcl; do not edit.
// The specify delays are the tt_025C_1v80 Liberty's cell_rise and cell_fall
// at input slew 0.1223 ns and load 0.0071 pF.
`timescale 1ns / 1ps
`celldefine
module abtrack_hd__dcvs_xor2_1 (A, A_N, B, B_N, X, X_N);
    input A;
    input A_N;
    input B;
    input B_N;
    output X;
    output X_N;
    assign X = (A & ~A_N & B_N & ~B) | (A_N & ~A & B & ~B_N);
    assign X_N = (A & ~A_N & B & ~B_N) | (A_N & ~A & B_N & ~B);
    specify
        if (B_N) (A => X) = (0.1991, 0.2322);
        if (B) (A => X) = (0.1896, 0.2525);
        if (B) (A_N => X) = (0.1896, 0.2525);
        if (B_N) (A_N => X) = (0.1991, 0.2322);
        if (A_N) (B => X) = (0.2039, 0.2702);
        if (A) (B => X) = (0.2035, 0.2831);
        if (A) (B_N => X) = (0.2035, 0.2831);
        if (A_N) (B_N => X) = (0.2039, 0.2702);
        if (B) (A => X_N) = (0.2044, 0.2380);
        if (B_N) (A => X_N) = (0.1948, 0.2594);
        if (B_N) (A_N => X_N) = (0.1948, 0.2594);
        if (B) (A_N => X_N) = (0.2044, 0.2380);
        if (A) (B => X_N) = (0.2124, 0.2793);
        if (A_N) (B => X_N) = (0.2077, 0.2841);
        if (A_N) (B_N => X_N) = (0.2077, 0.2841);
        if (A) (B_N => X_N) = (0.2124, 0.2793);
    endspecify
endmodule
`endcelldefine
