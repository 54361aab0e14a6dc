* abtrack_hd__dcvs_xor2_1 as extracted, with w, ad, as, pd and ps of every keeper finger (X3, X6, X7, X9) doubled, written by tests/cases/margin/double_keepers.awk
.subckt abtrack_hd__dcvs_xor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
X0 nx A t1 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X1 VGND B_N t1 VNB sky130_fd_pr__nfet_01v8 ad=0.23725 pd=1.38 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 VGND B c1 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X3 VPWR nxn nx VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2574 pd=3.02 as=0.13366 ps=1.53 w=0.99 l=0.15
X4 nxn A_N c2 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X5 VGND B_N c2 VNB sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.08775 ps=0.92 w=0.65 l=0.15
X6 nx nxn VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.13366 pd=1.53 as=0.13366 ps=1.53 w=0.99 l=0.15
X7 VPWR nx nxn VPB sky130_fd_pr__pfet_01v8_hvt ad=0.13366 pd=1.53 as=0.13366 ps=1.53 w=0.99 l=0.15
X8 t2 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.23725 ps=1.38 w=0.65 l=0.15
X9 nxn nx VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.13366 pd=1.53 as=0.2371 ps=2.25 w=0.99 l=0.15
X10 X_N nxn VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.208 pd=2.12 as=0.208 ps=2.12 w=0.8 l=0.15
X11 VPWR nx X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11855 pd=1.125 as=0.208 ps=2.12 w=0.8 l=0.15
X12 nxn A c1 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X13 nx A_N t2 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X14 VGND B t2 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X15 X_N nxn VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.12025 ps=1.02 w=0.65 l=0.15
X16 t1 B_N VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.12025 ps=1.02 w=0.65 l=0.15
X17 t1 A nx VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X18 c1 A nxn VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X19 t2 A_N nx VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X20 c1 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X21 c2 B_N VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X22 c2 A_N nxn VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X23 VGND nx X VNB sky130_fd_pr__nfet_01v8 ad=0.12025 pd=1.02 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A A_N 5.678e-17
Cw1 A B 2.2375e-16
Cw2 A B_N 6.4244e-16
Cw3 A VGND 2.692e-17
Cw4 A VNB 1.8016e-16
Cw5 A VPB 8.906e-17
Cw6 A VPWR 1.134e-17
Cw7 A X 3.84e-18
Cw8 A c1 2.482e-17
Cw9 A nx 1.2927e-16
Cw10 A nxn 2.5878e-16
Cw11 A t1 2.482e-17
Cw12 A t2 1.88e-18
Cw13 A_N B 2.2173e-16
Cw14 A_N B_N 2.1076e-16
Cw15 A_N VGND 3.748e-17
Cw16 A_N VNB 1.8913e-16
Cw17 A_N VPB 1.4884e-16
Cw18 A_N VPWR 1.9112e-16
Cw19 A_N X_N 1.02e-17
Cw20 A_N c1 1.152e-17
Cw21 A_N c2 3.006e-17
Cw22 A_N nx 2.805e-17
Cw23 A_N nxn 1.975e-16
Cw24 A_N t2 3.011e-17
Cw25 B B_N 1.2305e-16
Cw26 B VGND 8.717e-17
Cw27 B VNB 2.5726e-16
Cw28 B VPB 3.3931e-16
Cw29 B VPWR 1.087e-17
Cw30 B c1 1.326e-17
Cw31 B nx 8.74e-18
Cw32 B nxn 3.672e-17
Cw33 B t2 1.163e-17
Cw34 B_N VGND 1.5949e-16
Cw35 B_N VNB 2.584e-16
Cw36 B_N VPB 1.7063e-16
Cw37 B_N VPWR 1.257e-17
Cw38 B_N X 2.19e-18
Cw39 B_N X_N 3.54e-18
Cw40 B_N c1 1.096e-17
Cw41 B_N c2 1.226e-17
Cw42 B_N nx 5.1405e-16
Cw43 B_N nxn 3.1574e-16
Cw44 B_N t1 1.472e-17
Cw45 B_N t2 1.096e-17
Cw46 VGND VNB 9.4664e-16
Cw47 VGND VPB 1.824e-17
Cw48 VGND VPWR 3.223e-17
Cw49 VGND X 4.918e-17
Cw50 VGND X_N 4.914e-17
Cw51 VGND c1 1.8303e-16
Cw52 VGND c2 1.7755e-16
Cw53 VGND nx 3.53e-16
Cw54 VGND nxn 2.9854e-16
Cw55 VGND t1 1.7755e-16
Cw56 VGND t2 1.8303e-16
Cw57 VNB VPB 1.75651e-15
Cw58 VNB VPWR 7.6252e-16
Cw59 VNB X 8.438e-17
Cw60 VNB X_N 8.47e-17
Cw61 VNB c1 5.36e-18
Cw62 VNB c2 5.3e-18
Cw63 VNB nx 1.6757e-16
Cw64 VNB nxn 2.0007e-16
Cw65 VNB t1 5.25e-18
Cw66 VNB t2 5.36e-18
Cw67 VPB VPWR 2.7051e-16
Cw68 VPB X 1.847e-17
Cw69 VPB X_N 1.829e-17
Cw70 VPB c1 4.36e-18
Cw71 VPB c2 6.1e-18
Cw72 VPB nx 1.8757e-16
Cw73 VPB nxn 3.0575e-16
Cw74 VPB t1 2.58e-18
Cw75 VPB t2 6.11e-18
Cw76 VPWR X 7.405e-17
Cw77 VPWR X_N 9.369e-17
Cw78 VPWR c2 4.55e-18
Cw79 VPWR nx 1.6752e-16
Cw80 VPWR nxn 1.04052e-15
Cw81 VPWR t1 4.86e-18
Cw82 VPWR t2 4.55e-18
Cw83 X nx 9.27e-17
Cw84 X nxn 2.4e-18
Cw85 X_N nxn 6.345e-17
Cw86 c1 nxn 8.762e-17
Cw87 c2 nxn 1.0482e-16
Cw88 nx nxn 2.5117e-16
Cw89 nx t1 1.1471e-16
Cw90 nx t2 8.746e-17
Cw91 nxn t1 2.41e-18
Cw92 nxn t2 1.19e-18
.ends abtrack_hd__dcvs_xor2_1
