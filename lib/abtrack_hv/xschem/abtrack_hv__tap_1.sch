v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {abtrack_hv__tap_1} -320 -140 0 0 0.5 0.5 {}
T {Ties the nwell to VPWR and the substrate to VGND.} -320 -100 0 0 0.35 0.35 {}
T {The ties are drawn in the layout only, so this cell has no devices.} -320 -70 0 0 0.35 0.35 {}
C {devices/iopin.sym} -320 0 0 0 {name=p1 lab=VGND}
C {devices/iopin.sym} -320 30 0 0 {name=p2 lab=VPWR}
