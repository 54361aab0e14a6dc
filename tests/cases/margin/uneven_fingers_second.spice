* Keeper fingers of unequal count, two on one side and one on the other, with the keeper of nxn listed first
.subckt abtrack_hd__dcvs_xor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
X1 VPWR nx nxn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.15
X2 nx nxn VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.15
X3 nxn nx VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.15
X4 X nx VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.63 l=0.15
X5 X nx VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
.ends abtrack_hd__dcvs_xor2_1
