* Driven energy cross-check: dcvs_xor2_1 driven by two copies of itself, read from its own supply alone
* tests/compare.test writes header.spice, the models at tt with 25 C and vdd 1.8 V, and
* cells.spice, the extracted abtrack_hd__dcvs_xor2_1, beside this deck.
* The inputs take the states of the compare bench's walk for this cell, AB = 00 01 00 01 11 01 00 10
* 00 10 11 01 11 10 11 10 00 01, which makes every change once after each change that can come
* before it. Change k crosses at 1 + 3 (k - 1) ns with a 1/3 ns ramp, 0.2 ns from 20% to 80%.
* The first change only sets the history of the second, so the energy is read over the 16 changes
* after it, from 50 ps before the second ramp starts to the end. The leakage of the driven cell is a
* few pA in every state, under 1e-3 fJ over the run, so it is left in.
.include header.spice
.include cells.spice
.option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 trtol=0.15 chgtol=1e-16

vdut dut 0 {vdd}
vdrv drv 0 {vdd}
vhigh high 0 {vdd}

* Data of the two drivers, A at changes 4 5 7 8 9 11 12 16 and B at 1 2 3 6 10 13 14 15 17
va in_a 0 pwl(0 0 9.8333333n 0 10.1666667n {vdd} 12.8333333n {vdd} 13.1666667n 0 18.8333333n 0
+ 19.1666667n {vdd} 21.8333333n {vdd} 22.1666667n 0 24.8333333n 0 25.1666667n {vdd} 30.8333333n {vdd}
+ 31.1666667n 0 33.8333333n 0 34.1666667n {vdd} 45.8333333n {vdd} 46.1666667n 0)
va_n in_a_n 0 pwl(0 {vdd} 9.8333333n {vdd} 10.1666667n 0 12.8333333n 0 13.1666667n {vdd} 18.8333333n {vdd}
+ 19.1666667n 0 21.8333333n 0 22.1666667n {vdd} 24.8333333n {vdd} 25.1666667n 0 30.8333333n 0
+ 31.1666667n {vdd} 33.8333333n {vdd} 34.1666667n 0 45.8333333n 0 46.1666667n {vdd})
vb in_b 0 pwl(0 0 0.8333333n 0 1.1666667n {vdd} 3.8333333n {vdd} 4.1666667n 0 6.8333333n 0
+ 7.1666667n {vdd} 15.8333333n {vdd} 16.1666667n 0 27.8333333n 0 28.1666667n {vdd} 36.8333333n {vdd}
+ 37.1666667n 0 39.8333333n 0 40.1666667n {vdd} 42.8333333n {vdd} 43.1666667n 0 48.8333333n 0
+ 49.1666667n {vdd})
vb_n in_b_n 0 pwl(0 {vdd} 0.8333333n {vdd} 1.1666667n 0 3.8333333n 0 4.1666667n {vdd} 6.8333333n {vdd}
+ 7.1666667n 0 15.8333333n 0 16.1666667n {vdd} 27.8333333n {vdd} 28.1666667n 0 36.8333333n 0
+ 37.1666667n {vdd} 39.8333333n {vdd} 40.1666667n 0 42.8333333n 0 43.1666667n {vdd} 48.8333333n {vdd}
+ 49.1666667n 0)

* Drivers with B low and B_N high, so that X follows A, on their own supply
xdrive_a in_a in_a_n 0 high 0 0 drv drv a a_n abtrack_hd__dcvs_xor2_1
xdrive_b in_b in_b_n 0 high 0 0 drv drv b b_n abtrack_hd__dcvs_xor2_1

* Driven cell with 10 fF on each output
xdut a a_n b b_n 0 0 dut dut x x_n abtrack_hd__dcvs_xor2_1
cx x 0 10f
cx_n x_n 0 10f

.control
tran 20p 51.7833333n 0 20p
meas tran dut_charge integ i(vdut) from=3.7833333n to=51.7833333n
let dut_energy_fj = -v(dut)[0] * dut_charge / 16 * 1e15
print dut_energy_fj
quit
.endc
.end
