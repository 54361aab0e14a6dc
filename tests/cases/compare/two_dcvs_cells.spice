* The ports of abtrack_hd__dcvs_xor2_1 and abtrack_hd__dcvs_ao21_1 and their kit cells in one netlist, where the bench takes one DCVS cell
.subckt abtrack_hd__dcvs_xor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
.ends abtrack_hd__dcvs_xor2_1
.subckt sky130_fd_sc_hd__xor2_1 A B VGND VNB VPB VPWR X
.ends sky130_fd_sc_hd__xor2_1
.subckt abtrack_hd__dcvs_ao21_1 A1 A1_N A2 A2_N B1 B1_N VGND VNB VPB VPWR X X_N
.ends abtrack_hd__dcvs_ao21_1
.subckt sky130_fd_sc_hd__a21o_1 A1 A2 B1 VGND VNB VPB VPWR X
.ends sky130_fd_sc_hd__a21o_1
