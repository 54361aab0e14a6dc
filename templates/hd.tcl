# abtrack_hd source row template
library abtrack_hd
height 2.72
site {
    name unithd
    width 0.46
}
met1_pitch 0.34
li1_pitch {
    x 0.46
    y 0.34
}
rails {
    layer met1
    width 0.48
    li1_width 0.17
    bottom VGND
    top VPWR
}
pin_layer li1
nwell {
    y {1.305 2.91}
    overhang 0.19
}
implants {
    nsdm {-0.19 1.015}
    psdm {1.355 2.91}
    hvtp {1.25 2.72}
    npc {0.975 1.345}
}
devices {
    nfet sky130_fd_pr__nfet_01v8
    pfet sky130_fd_pr__pfet_01v8_hvt
    length 0.15
}
supply 1.80
bands {
    nfet {0.235 0.885}
    pfet {1.485 2.485}
}
margins {
    diffusion 0.135
    poly 0.105
}
