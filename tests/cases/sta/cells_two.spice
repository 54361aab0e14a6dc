* Case of tests/sta.test: two DCVS cells beside inv_1
.subckt abtrack_hd__dcvs_xor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
.ends
.subckt abtrack_hd__dcvs_ao21_1 A1 A1_N A2 A2_N B1 B1_N VGND VNB VPB VPWR X X_N
.ends
.subckt abtrack_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
