* Case of tests/sta.test: the subcircuit lines of dcvs_xor2_1 and inv_1, which are all that the bench's plan reads
.subckt abtrack_hd__dcvs_xor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
.ends
.subckt abtrack_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
