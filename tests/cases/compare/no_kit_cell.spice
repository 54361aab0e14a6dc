* The ports of abtrack_hd__dcvs_xor2_1 alone, with no sky130_fd_sc_hd__xor2_1 to compare it with
.subckt abtrack_hd__dcvs_xor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
.ends abtrack_hd__dcvs_xor2_1
