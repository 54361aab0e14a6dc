* Case of tests/sta.test: dcvs_xor2_1 without its port X_N
.subckt abtrack_hd__dcvs_xor2_1 A A_N B B_N VGND VNB VPB VPWR X
.ends
.subckt abtrack_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
