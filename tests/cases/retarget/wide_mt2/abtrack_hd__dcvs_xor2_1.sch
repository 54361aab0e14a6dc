v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {abtrack_hd__dcvs_xor2_1} -320 -300 0 0 0.5 0.5 {}
T {X = A ^ B,  X_N = !X} -320 -260 0 0 0.35 0.35 {}
T {true tree, pulls nx low} 20 260 0 0 0.3 0.3 {}
T {complement tree, pulls nxn low} 580 260 0 0 0.3 0.3 {}
T {output inverters} 1060 260 0 0 0.3 0.3 {}
N 120 -120 200 -120 {lab=VPB}
N 60 -120 80 -120 {lab=nxn}
N 680 -120 760 -120 {lab=VPB}
N 620 -120 640 -120 {lab=nx}
N 120 -90 120 -40 {lab=nx}
N 680 -90 680 -40 {lab=nxn}
N 1100 60 1180 60 {lab=VNB}
N 1100 -120 1180 -120 {lab=VPB}
N 1040 -120 1060 -120 {lab=nx}
N 1040 -120 1040 -30 {lab=nx}
N 1040 -30 1040 60 {lab=nx}
N 1040 60 1060 60 {lab=nx}
N 1020 -30 1040 -30 {lab=nx}
N 1100 -90 1100 -30 {lab=X}
N 1100 -30 1100 30 {lab=X}
N 1100 -30 1180 -30 {lab=X}
N 1360 60 1440 60 {lab=VNB}
N 1360 -120 1440 -120 {lab=VPB}
N 1300 -120 1320 -120 {lab=nxn}
N 1300 -120 1300 -30 {lab=nxn}
N 1300 -30 1300 60 {lab=nxn}
N 1300 60 1320 60 {lab=nxn}
N 1280 -30 1300 -30 {lab=nxn}
N 1360 -90 1360 -30 {lab=X_N}
N 1360 -30 1360 30 {lab=X_N}
N 1360 -30 1440 -30 {lab=X_N}
N 20 40 100 40 {lab=VNB}
N -40 40 -20 40 {lab=A}
N 20 140 100 140 {lab=VNB}
N -40 140 -20 140 {lab=B_N}
N 280 40 360 40 {lab=VNB}
N 220 40 240 40 {lab=A_N}
N 280 140 360 140 {lab=VNB}
N 220 140 240 140 {lab=B}
N 20 70 20 90 {lab=t1}
N 20 90 20 110 {lab=t1}
N 280 70 280 90 {lab=t2}
N 280 90 280 110 {lab=t2}
N 20 -40 20 10 {lab=nx}
N 280 -40 280 10 {lab=nx}
N -20 -40 20 -40 {lab=nx}
N 20 -40 120 -40 {lab=nx}
N 120 -40 280 -40 {lab=nx}
N 580 40 660 40 {lab=VNB}
N 520 40 540 40 {lab=A}
N 580 140 660 140 {lab=VNB}
N 520 140 540 140 {lab=B}
N 840 40 920 40 {lab=VNB}
N 780 40 800 40 {lab=A_N}
N 840 140 920 140 {lab=VNB}
N 780 140 800 140 {lab=B_N}
N 580 70 580 90 {lab=c1}
N 580 90 580 110 {lab=c1}
N 840 70 840 90 {lab=c2}
N 840 90 840 110 {lab=c2}
N 580 -40 580 10 {lab=nxn}
N 840 -40 840 10 {lab=nxn}
N 540 -40 580 -40 {lab=nxn}
N 580 -40 680 -40 {lab=nxn}
N 680 -40 840 -40 {lab=nxn}
N 120 -200 120 -150 {lab=VPWR}
N 680 -200 680 -150 {lab=VPWR}
N 1100 -200 1100 -150 {lab=VPWR}
N 1360 -200 1360 -150 {lab=VPWR}
N 40 -200 120 -200 {lab=VPWR}
N 120 -200 680 -200 {lab=VPWR}
N 680 -200 1100 -200 {lab=VPWR}
N 1100 -200 1360 -200 {lab=VPWR}
N 20 170 20 220 {lab=VGND}
N 280 170 280 220 {lab=VGND}
N 580 170 580 220 {lab=VGND}
N 840 170 840 220 {lab=VGND}
N 1100 90 1100 220 {lab=VGND}
N 1360 90 1360 220 {lab=VGND}
N -20 220 20 220 {lab=VGND}
N 20 220 280 220 {lab=VGND}
N 280 220 580 220 {lab=VGND}
N 580 220 840 220 {lab=VGND}
N 840 220 1100 220 {lab=VGND}
N 1100 220 1360 220 {lab=VGND}
C {devices/ipin.sym} -260 -120 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -260 -90 0 0 {name=p2 lab=A_N}
C {devices/ipin.sym} -260 -60 0 0 {name=p3 lab=B}
C {devices/ipin.sym} -260 -30 0 0 {name=p4 lab=B_N}
C {devices/iopin.sym} -320 40 0 0 {name=p5 lab=VGND}
C {devices/iopin.sym} -320 70 0 0 {name=p6 lab=VNB}
C {devices/iopin.sym} -320 100 0 0 {name=p7 lab=VPB}
C {devices/iopin.sym} -320 130 0 0 {name=p8 lab=VPWR}
C {devices/opin.sym} 1180 -30 0 0 {name=p9 lab=X}
C {devices/opin.sym} 1440 -30 0 0 {name=p10 lab=X_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -120 0 0 {name=MP1
W=0.99
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -120 0 1 {name=l1 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 60 -120 0 0 {name=l2 sig_type=std_logic lab=nxn}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 -120 0 0 {name=MP2
W=0.99
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -120 0 1 {name=l3 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l4 sig_type=std_logic lab=nx}
C {sky130_fd_pr/nfet_01v8.sym} 1080 60 0 0 {name=MN3
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 60 0 1 {name=l5 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1080 -120 0 0 {name=MP3
W=0.80
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -120 0 1 {name=l6 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l7 sig_type=std_logic lab=nx}
C {sky130_fd_pr/nfet_01v8.sym} 1340 60 0 0 {name=MN4
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 60 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1340 -120 0 0 {name=MP4
W=0.80
L=0.15
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 -120 0 1 {name=l9 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l10 sig_type=std_logic lab=nxn}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MT1
W=1.30
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 40 0 1 {name=l11 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} -40 40 0 0 {name=l12 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MT2
W=2.52
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 140 0 1 {name=l13 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} -40 140 0 0 {name=l14 sig_type=std_logic lab=B_N}
C {sky130_fd_pr/nfet_01v8.sym} 260 40 0 0 {name=MT3
W=1.30
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 40 0 1 {name=l15 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 220 40 0 0 {name=l16 sig_type=std_logic lab=A_N}
C {sky130_fd_pr/nfet_01v8.sym} 260 140 0 0 {name=MT4
W=1.30
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 140 0 1 {name=l17 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 220 140 0 0 {name=l18 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 20 90 0 1 {name=l19 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 280 90 0 1 {name=l20 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l21 sig_type=std_logic lab=nx}
C {sky130_fd_pr/nfet_01v8.sym} 560 40 0 0 {name=MC1
W=1.30
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 40 0 1 {name=l22 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 520 40 0 0 {name=l23 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 560 140 0 0 {name=MC2
W=1.30
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 140 0 1 {name=l24 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 520 140 0 0 {name=l25 sig_type=std_logic lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 820 40 0 0 {name=MC3
W=1.30
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 40 0 1 {name=l26 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 780 40 0 0 {name=l27 sig_type=std_logic lab=A_N}
C {sky130_fd_pr/nfet_01v8.sym} 820 140 0 0 {name=MC4
W=1.30
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 140 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {devices/lab_pin.sym} 780 140 0 0 {name=l29 sig_type=std_logic lab=B_N}
C {devices/lab_pin.sym} 580 90 0 1 {name=l30 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 840 90 0 1 {name=l31 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 540 -40 0 0 {name=l32 sig_type=std_logic lab=nxn}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l33 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} -20 220 0 0 {name=l34 sig_type=std_logic lab=VGND}
