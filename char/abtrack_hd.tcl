# abtrack_hd characterisation setup

# Read as data by char/setup.tcl and never evaluated. Times are in ns and
# loads in pF, as in the Liberty. The corners' process, supply and temperature
# come from the limits file named here.
#
# Each cell names its inputs, its output functions and its arcs. A DCVS input
# pair is named in pairs, true rail first, and its two rails always switch
# together. A function is written in the rails, with ! & | and parentheses,
# and each rail of a pair counts as high only while its partner is low, so
# the function depends on both rails as the nfet trees do. An arc is
# {output rail when}, and an empty when allows every legal side state. Every
# change of a pair is timed from both of its rails: the rail that moves with
# the output gives a positive unate arc, and the rail that moves against it a
# negative unate one. A when names one side state wherever the side states
# differ in delay.
library abtrack_hd
config signoff/hd.toml
limits signoff/hd.limits.toml
netlists build/extracted
lef build/views/abtrack_hd/lef/{cell}.lef
corners {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}
verilog_corner tt_025C_1v80
slews {0.01 0.023 0.0531 0.1223 0.2819 0.6495 1.5}
loads {0.0005 0.0012 0.0029 0.0071 0.0172 0.0416 0.1007}
verilog_point {4 4}
capacitance_point {4 4}
cells {
    abtrack_hd__inv_1 {
        supplies {VGND VNB VPB VPWR}
        inputs {A}
        pairs {}
        functions {Y {!A}}
        arcs {
            {Y A {}}
        }
    }
    abtrack_hd__tap_1 {
        supplies {VGND VPWR}
        inputs {}
        pairs {}
        functions {}
        arcs {}
    }
    abtrack_hd__dcvs_xor2_1 {
        supplies {VGND VNB VPB VPWR}
        inputs {A A_N B B_N}
        pairs {A A_N B B_N}
        functions {
            X   {(A & !A_N & B_N & !B) | (A_N & !A & B & !B_N)}
            X_N {(A & !A_N & B & !B_N) | (A_N & !A & B_N & !B)}
        }
        arcs {
            {X A B_N}
            {X A B}
            {X A_N B}
            {X A_N B_N}
            {X B A_N}
            {X B A}
            {X B_N A}
            {X B_N A_N}
            {X_N A B}
            {X_N A B_N}
            {X_N A_N B_N}
            {X_N A_N B}
            {X_N B A}
            {X_N B A_N}
            {X_N B_N A_N}
            {X_N B_N A}
        }
    }
    abtrack_hd__dcvs_ao21_1 {
        supplies {VGND VNB VPB VPWR}
        inputs {A1 A1_N A2 A2_N B1 B1_N}
        pairs {A1 A1_N A2 A2_N B1 B1_N}
        functions {
            X   {(A1 & !A1_N & A2 & !A2_N) | (B1 & !B1_N)}
            X_N {((A1_N & !A1) | (A2_N & !A2)) & B1_N & !B1}
        }
        arcs {
            {X A1 {A2 & B1_N}}
            {X A1_N {A2 & B1_N}}
            {X A2 {A1 & B1_N}}
            {X A2_N {A1 & B1_N}}
            {X B1 {A1_N & A2_N}}
            {X B1 {A1_N & A2}}
            {X B1 {A1 & A2_N}}
            {X B1_N {A1_N & A2_N}}
            {X B1_N {A1_N & A2}}
            {X B1_N {A1 & A2_N}}
            {X_N A1_N {A2 & B1_N}}
            {X_N A1 {A2 & B1_N}}
            {X_N A2_N {A1 & B1_N}}
            {X_N A2 {A1 & B1_N}}
            {X_N B1_N {A1_N & A2_N}}
            {X_N B1_N {A1_N & A2}}
            {X_N B1_N {A1 & A2_N}}
            {X_N B1 {A1_N & A2_N}}
            {X_N B1 {A1_N & A2}}
            {X_N B1 {A1 & A2_N}}
        }
    }
}
