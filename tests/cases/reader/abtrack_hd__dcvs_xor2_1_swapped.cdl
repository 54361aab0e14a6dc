* abtrack_hd__dcvs_xor2_1 schematic netlist with ports A and A_N swapped
.subckt abtrack_hd__dcvs_xor2_1 A_N A B B_N VGND VNB VPB VPWR X X_N
*.PININFO A:I A_N:I B:I B_N:I VGND:B VNB:B VPB:B VPWR:B X:O X_N:O
XMP1 nx nxn VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.99 nf=1 m=1
XMP2 nxn nx VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.99 nf=1 m=1
XMN3 X nx VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMP3 X nx VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.80 nf=1 m=1
XMN4 X_N nxn VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMP4 X_N nxn VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.80 nf=1 m=1
XMT1 nx A t1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.30 nf=1 m=1
XMT2 t1 B_N VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.30 nf=1 m=1
XMT3 nx A_N t2 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.30 nf=1 m=1
XMT4 t2 B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.30 nf=1 m=1
XMC1 nxn A c1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.30 nf=1 m=1
XMC2 c1 B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.30 nf=1 m=1
XMC3 nxn A_N c2 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.30 nf=1 m=1
XMC4 c2 B_N VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.30 nf=1 m=1
.ends
