* The ports of abtrack_hd__dcvs_xor2_1 beside a sky130_fd_sc_hd__xor2_1 whose port B is missing
.subckt abtrack_hd__dcvs_xor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
.ends abtrack_hd__dcvs_xor2_1
.subckt sky130_fd_sc_hd__xor2_1 A VGND VNB VPB VPWR X
.ends sky130_fd_sc_hd__xor2_1
