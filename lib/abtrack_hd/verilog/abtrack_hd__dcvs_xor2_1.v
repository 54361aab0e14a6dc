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
    assign X = (A & B_N) | (A_N & B);
    assign X_N = (A & B) | (A_N & B_N);
    specify
        (A => X) = (0.1915, 0.3260);
        (A_N => X) = (0.1847, 0.3455);
        (B => X) = (0.1939, 0.3718);
        (B_N => X) = (0.1953, 0.3925);
        (A => X_N) = (0.1928, 0.3322);
        (A_N => X_N) = (0.1883, 0.3604);
        (B => X_N) = (0.1986, 0.3866);
        (B_N => X_N) = (0.1965, 0.3965);
    endspecify
endmodule
`endcelldefine
