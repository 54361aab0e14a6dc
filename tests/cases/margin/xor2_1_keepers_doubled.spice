* abtrack_hd__dcvs_xor2_1 as extracted, with w, ad, as, pd and ps of both keepers (X5, X20) doubled
.subckt abtrack_hd__dcvs_xor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
X0 VGND B c1 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X1 nxn A c1 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X2 nxn A_N c2 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X3 X_N nxn VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2184 pd=2.2 as=0.2184 ps=2.2 w=0.84 l=0.15
X4 VGND B_N c2 VNB sky130_fd_pr__nfet_01v8 ad=0.0777 pd=0.79 as=0.0567 ps=0.69 w=0.42 l=0.15
X5 nx nxn VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2184 pd=2.72 as=0.2184 ps=2.72 w=0.84 l=0.15
X6 t1 B_N VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0777 ps=0.79 w=0.42 l=0.15
X7 t1 A nx VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X8 c2 A_N nxn VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X9 VGND nx X VNB sky130_fd_pr__nfet_01v8 ad=0.0777 pd=0.79 as=0.1092 ps=1.36 w=0.42 l=0.15
X10 X nx VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X11 nx A t1 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X12 VGND B_N t1 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X13 nx A_N t2 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X14 VGND B t2 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X15 X_N nxn VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0777 ps=0.79 w=0.42 l=0.15
X16 t2 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X17 c1 A nxn VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X18 t2 A_N nx VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X19 c2 B_N VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X20 nxn nx VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2184 pd=2.72 as=0.1134 ps=1.38 w=0.84 l=0.15
X21 c1 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
X22 VPWR nx X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15
Cw0 A A_N 6.137e-17
Cw1 A B 2.1315e-16
Cw2 A B_N 5.9735e-16
Cw3 A VGND 1.027e-17
Cw4 A VNB 1.9312e-16
Cw5 A VPB 9.354e-17
Cw6 A VPWR 2.29e-18
Cw7 A X 4.29e-18
Cw8 A c1 2.51e-17
Cw9 A nx 1.8766e-16
Cw10 A nxn 1.9328e-16
Cw11 A t1 2.51e-17
Cw12 A t2 1.88e-18
Cw13 A_N B 2.083e-16
Cw14 A_N B_N 2.1962e-16
Cw15 A_N VGND 2.303e-17
Cw16 A_N VNB 2.0146e-16
Cw17 A_N VPB 1.4908e-16
Cw18 A_N VPWR 1.9546e-16
Cw19 A_N X_N 6.77e-18
Cw20 A_N c1 1.204e-17
Cw21 A_N c2 3.015e-17
Cw22 A_N nx 4.765e-17
Cw23 A_N nxn 1.7992e-16
Cw24 A_N t2 3.019e-17
Cw25 B B_N 1.4932e-16
Cw26 B VGND 6.461e-17
Cw27 B VNB 2.554e-16
Cw28 B VPB 3.1197e-16
Cw29 B VPWR 9.86e-18
Cw30 B c1 1.267e-17
Cw31 B nx 1.427e-17
Cw32 B nxn 3.776e-17
Cw33 B t2 1.267e-17
Cw34 B_N VGND 1.354e-16
Cw35 B_N VNB 2.5832e-16
Cw36 B_N VPB 1.7633e-16
Cw37 B_N VPWR 1.261e-17
Cw38 B_N X 2.19e-18
Cw39 B_N X_N 3.39e-18
Cw40 B_N c1 1.027e-17
Cw41 B_N c2 1.318e-17
Cw42 B_N nx 4.4603e-16
Cw43 B_N nxn 3.1638e-16
Cw44 B_N t1 1.516e-17
Cw45 B_N t2 1.027e-17
Cw46 VGND VNB 9.591e-16
Cw47 VGND VPB 1.838e-17
Cw48 VGND VPWR 2.859e-17
Cw49 VGND X 4.749e-17
Cw50 VGND X_N 4.397e-17
Cw51 VGND c1 1.8004e-16
Cw52 VGND c2 1.7457e-16
Cw53 VGND nx 2.9597e-16
Cw54 VGND nxn 2.6784e-16
Cw55 VGND t1 1.7457e-16
Cw56 VGND t2 1.8004e-16
Cw57 VNB VPB 1.66792e-15
Cw58 VNB VPWR 7.4489e-16
Cw59 VNB X 6.988e-17
Cw60 VNB X_N 8.268e-17
Cw61 VNB c1 1.221e-17
Cw62 VNB c2 1.23e-17
Cw63 VNB nx 1.9349e-16
Cw64 VNB nxn 1.8349e-16
Cw65 VNB t1 1.225e-17
Cw66 VNB t2 1.221e-17
Cw67 VPB VPWR 2.6822e-16
Cw68 VPB X 2.754e-17
Cw69 VPB X_N 1.644e-17
Cw70 VPB c1 4.64e-18
Cw71 VPB c2 6.1e-18
Cw72 VPB nx 2.2728e-16
Cw73 VPB nxn 2.4443e-16
Cw74 VPB t1 4.12e-18
Cw75 VPB t2 6.11e-18
Cw76 VPWR X 8.882e-17
Cw77 VPWR X_N 7.657e-17
Cw78 VPWR c2 4.42e-18
Cw79 VPWR nx 1.6347e-16
Cw80 VPWR nxn 8.6711e-16
Cw81 VPWR t1 4.8e-18
Cw82 VPWR t2 4.42e-18
Cw83 X nx 1.4521e-16
Cw84 X nxn 1.466e-17
Cw85 X_N nxn 5.867e-17
Cw86 c1 nxn 8.443e-17
Cw87 c2 nxn 1.0073e-16
Cw88 nx nxn 2.6011e-16
Cw89 nx t1 1.0152e-16
Cw90 nx t2 8.439e-17
Cw91 nxn t1 8.39e-18
Cw92 nxn t2 1.13e-18
.ends abtrack_hd__dcvs_xor2_1
