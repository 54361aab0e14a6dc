// abtrack_hd__tap_1 functional model
// Written by char/characterise.tcl; do not edit.
`timescale 1ns / 1ps
`celldefine
module abtrack_hd__tap_1 ();
endmodule
`endcelldefine
