// abtrack_hd__inv_1 functional model
// Written by char/characterise.tcl; do not edit.
// The specify delays are the tt_025C_1v80 Liberty's cell_rise and cell_fall
// at input slew 0.1223 ns and load 0.0071 pF.
`timescale 1ns / 1ps
`celldefine
module abtrack_hd__inv_1 (A, Y);
    input A;
    output Y;
    assign Y = ~A;
    specify
        (A => Y) = (0.1476, 0.0829);
    endspecify
endmodule
`endcelldefine
