* Case of tests/sta.test: dcvs_xor2_1 without the inverter that drives its rails
.subckt abtrack_hd__dcvs_xor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
.ends
