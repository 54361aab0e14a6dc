// abtrack_hd__dcvs_ao21_1 functional model
// Written by char/characterise.tcl; do not edit.
// The specify delays are the tt_025C_1v80 Liberty's cell_rise and cell_fall
// at input slew 0.1223 ns and load 0.0071 pF.
`timescale 1ns / 1ps
`celldefine
module abtrack_hd__dcvs_ao21_1 (A1, A1_N, A2, A2_N, B1, B1_N, X, X_N);
    input A1;
    input A1_N;
    input A2;
    input A2_N;
    input B1;
    input B1_N;
    output X;
    output X_N;
    assign X = (A1 & ~A1_N & A2 & ~A2_N) | (B1 & ~B1_N);
    assign X_N = ((A1_N & ~A1) | (A2_N & ~A2)) & B1_N & ~B1;
    specify
        if (A2 & B1_N) (A1 => X) = (0.2048, 0.2593);
        if (A2 & B1_N) (A1_N => X) = (0.2048, 0.2593);
        if (A1 & B1_N) (A2 => X) = (0.1988, 0.2921);
        if (A1 & B1_N) (A2_N => X) = (0.1988, 0.2921);
        if (A1_N & A2_N) (B1 => X) = (0.1665, 0.2469);
        if (A1_N & A2) (B1 => X) = (0.1663, 0.2560);
        if (A1 & A2_N) (B1 => X) = (0.1756, 0.2872);
        if (A1_N & A2_N) (B1_N => X) = (0.1665, 0.2469);
        if (A1_N & A2) (B1_N => X) = (0.1663, 0.2560);
        if (A1 & A2_N) (B1_N => X) = (0.1756, 0.2872);
        if (A2 & B1_N) (A1_N => X_N) = (0.2013, 0.2576);
        if (A2 & B1_N) (A1 => X_N) = (0.2013, 0.2576);
        if (A1 & B1_N) (A2_N => X_N) = (0.2024, 0.2516);
        if (A1 & B1_N) (A2 => X_N) = (0.2024, 0.2516);
        if (A1_N & A2_N) (B1_N => X_N) = (0.1890, 0.2735);
        if (A1_N & A2) (B1_N => X_N) = (0.1977, 0.2581);
        if (A1 & A2_N) (B1_N => X_N) = (0.1986, 0.2677);
        if (A1_N & A2_N) (B1 => X_N) = (0.1890, 0.2735);
        if (A1_N & A2) (B1 => X_N) = (0.1977, 0.2581);
        if (A1 & A2_N) (B1 => X_N) = (0.1986, 0.2677);
    endspecify
endmodule
`endcelldefine
