v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {abtrack_hv__inv_1} -200 -180 0 0 0.5 0.5 {}
T {Y = !A} -200 -140 0 0 0.35 0.35 {}
N 120 80 200 80 {lab=VNB}
N 120 -80 200 -80 {lab=VPB}
N 40 -80 80 -80 {lab=A}
N 40 -80 40 0 {lab=A}
N 40 0 40 80 {lab=A}
N 40 80 80 80 {lab=A}
N -20 0 40 0 {lab=A}
N 120 -50 120 0 {lab=Y}
N 120 0 120 50 {lab=Y}
N 120 0 220 0 {lab=Y}
N 120 -140 120 -110 {lab=VPWR}
N 120 110 120 140 {lab=VGND}
C {devices/ipin.sym} -20 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -200 120 0 0 {name=p2 lab=VGND}
C {devices/iopin.sym} -200 150 0 0 {name=p3 lab=VNB}
C {devices/iopin.sym} -200 180 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} -200 210 0 0 {name=p5 lab=VPWR}
C {devices/opin.sym} 220 0 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 80 0 0 {name=M1
W=0.755
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 200 80 0 1 {name=l1 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -80 0 0 {name=M2
W=0.705
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -80 0 1 {name=l2 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 120 -140 0 1 {name=l3 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 120 140 0 1 {name=l4 sig_type=std_logic lab=VGND}
