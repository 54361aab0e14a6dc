* abtrack_hd__inv_1 schematic netlist with the nfet drawn wider than the layout's
.subckt abtrack_hd__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 m=1
.ends
