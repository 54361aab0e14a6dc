* Keeper margin cross-check: the changes that limit each margin, at the margin and one factor above
* tests/margin.test writes header.spice, the models at fs with -40 C and vdd 1.6 V, and
* cells.spice, the copies of each cell at its margin and at the next factor, beside this deck.
* Each change starts from the operating point of its first vector, and the outputs are read
* at the end of a 3 ns step, as the flip bench reads them.
.include header.spice
.include cells.spice

vvdd vdd 0 {vdd}
vrise rise 0 pwl(0 0 0.975n 0 1.025n {vdd})
vfall fall 0 pwl(0 {vdd} 0.975n {vdd} 1.025n 0)

* dcvs_xor2_1, B rises with A low (AB 00 to 01, X rises) and with A high (10 to 11, X falls)
xxor2_k2_a0 0 vdd rise fall 0 0 vdd vdd xor2_k2_a0_x xor2_k2_a0_x_n abtrack_hd__dcvs_xor2_1_keeper_2
xxor2_k2p5_a0 0 vdd rise fall 0 0 vdd vdd xor2_k2p5_a0_x xor2_k2p5_a0_x_n abtrack_hd__dcvs_xor2_1_keeper_2p5
xxor2_k2_a1 vdd 0 rise fall 0 0 vdd vdd xor2_k2_a1_x xor2_k2_a1_x_n abtrack_hd__dcvs_xor2_1_keeper_2
xxor2_k2p5_a1 vdd 0 rise fall 0 0 vdd vdd xor2_k2p5_a1_x xor2_k2p5_a1_x_n abtrack_hd__dcvs_xor2_1_keeper_2p5

* dcvs_ao21_1 from A1 A2 B1 = 000 to 011, 101 and 110, where X rises
xao21_k2_011 0 vdd rise fall rise fall 0 0 vdd vdd ao21_k2_011_x ao21_k2_011_x_n abtrack_hd__dcvs_ao21_1_keeper_2
xao21_k2p5_011 0 vdd rise fall rise fall 0 0 vdd vdd ao21_k2p5_011_x ao21_k2p5_011_x_n abtrack_hd__dcvs_ao21_1_keeper_2p5
xao21_k2_101 rise fall 0 vdd rise fall 0 0 vdd vdd ao21_k2_101_x ao21_k2_101_x_n abtrack_hd__dcvs_ao21_1_keeper_2
xao21_k2p5_101 rise fall 0 vdd rise fall 0 0 vdd vdd ao21_k2p5_101_x ao21_k2p5_101_x_n abtrack_hd__dcvs_ao21_1_keeper_2p5
xao21_k2_110 rise fall rise fall 0 vdd 0 0 vdd vdd ao21_k2_110_x ao21_k2_110_x_n abtrack_hd__dcvs_ao21_1_keeper_2
xao21_k2p5_110 rise fall rise fall 0 vdd 0 0 vdd vdd ao21_k2p5_110_x ao21_k2p5_110_x_n abtrack_hd__dcvs_ao21_1_keeper_2p5

* 10 fF on every output, as in the flip bench
cxor2_k2_a0_x xor2_k2_a0_x 0 10f
cxor2_k2_a0_x_n xor2_k2_a0_x_n 0 10f
cxor2_k2p5_a0_x xor2_k2p5_a0_x 0 10f
cxor2_k2p5_a0_x_n xor2_k2p5_a0_x_n 0 10f
cxor2_k2_a1_x xor2_k2_a1_x 0 10f
cxor2_k2_a1_x_n xor2_k2_a1_x_n 0 10f
cxor2_k2p5_a1_x xor2_k2p5_a1_x 0 10f
cxor2_k2p5_a1_x_n xor2_k2p5_a1_x_n 0 10f
cao21_k2_011_x ao21_k2_011_x 0 10f
cao21_k2_011_x_n ao21_k2_011_x_n 0 10f
cao21_k2p5_011_x ao21_k2p5_011_x 0 10f
cao21_k2p5_011_x_n ao21_k2p5_011_x_n 0 10f
cao21_k2_101_x ao21_k2_101_x 0 10f
cao21_k2_101_x_n ao21_k2_101_x_n 0 10f
cao21_k2p5_101_x ao21_k2p5_101_x 0 10f
cao21_k2p5_101_x_n ao21_k2p5_101_x_n 0 10f
cao21_k2_110_x ao21_k2_110_x 0 10f
cao21_k2_110_x_n ao21_k2_110_x_n 0 10f
cao21_k2p5_110_x ao21_k2p5_110_x 0 10f
cao21_k2p5_110_x_n ao21_k2p5_110_x_n 0 10f

.control
tran 5p 4n 0 5p
meas tran xor2_k2_a0_x_end find v(xor2_k2_a0_x) at=3.95n
meas tran xor2_k2_a0_x_n_end find v(xor2_k2_a0_x_n) at=3.95n
meas tran xor2_k2p5_a0_x_end find v(xor2_k2p5_a0_x) at=3.95n
meas tran xor2_k2p5_a0_x_n_end find v(xor2_k2p5_a0_x_n) at=3.95n
meas tran xor2_k2_a1_x_end find v(xor2_k2_a1_x) at=3.95n
meas tran xor2_k2_a1_x_n_end find v(xor2_k2_a1_x_n) at=3.95n
meas tran xor2_k2p5_a1_x_end find v(xor2_k2p5_a1_x) at=3.95n
meas tran xor2_k2p5_a1_x_n_end find v(xor2_k2p5_a1_x_n) at=3.95n
meas tran ao21_k2_011_x_end find v(ao21_k2_011_x) at=3.95n
meas tran ao21_k2_011_x_n_end find v(ao21_k2_011_x_n) at=3.95n
meas tran ao21_k2p5_011_x_end find v(ao21_k2p5_011_x) at=3.95n
meas tran ao21_k2p5_011_x_n_end find v(ao21_k2p5_011_x_n) at=3.95n
meas tran ao21_k2_101_x_end find v(ao21_k2_101_x) at=3.95n
meas tran ao21_k2_101_x_n_end find v(ao21_k2_101_x_n) at=3.95n
meas tran ao21_k2p5_101_x_end find v(ao21_k2p5_101_x) at=3.95n
meas tran ao21_k2p5_101_x_n_end find v(ao21_k2p5_101_x_n) at=3.95n
meas tran ao21_k2_110_x_end find v(ao21_k2_110_x) at=3.95n
meas tran ao21_k2_110_x_n_end find v(ao21_k2_110_x_n) at=3.95n
meas tran ao21_k2p5_110_x_end find v(ao21_k2p5_110_x) at=3.95n
meas tran ao21_k2p5_110_x_n_end find v(ao21_k2p5_110_x_n) at=3.95n
quit
.endc
.end
