* abtrack_hd flip bench
* Written by benches/write_benches.tcl from char/abtrack_hd.tcl; do not edit.
vvdd vdd 0 {vdd}
* abtrack_hd__dcvs_xor2_1, instance xor2_1, 12 changes
va_xor2_1 a_xor2_1 0 pwl(0 0 9.975e-09 0 1.0025e-08 {vdd} 1.2975e-08 {vdd} 1.3025e-08 0 1.5975e-08 0 1.6025e-08 {vdd} 1.8975e-08 {vdd} 1.9025e-08 0 2.1975e-08 0 2.2025e-08 {vdd} 2.4975e-08 {vdd} 2.5025e-08 0 2.7975e-08 0 2.8025e-08 {vdd} 3.6975e-08 {vdd} 3.7025e-08 0)
va_n_xor2_1 a_n_xor2_1 0 pwl(0 {vdd} 9.975e-09 {vdd} 1.0025e-08 0 1.2975e-08 0 1.3025e-08 {vdd} 1.5975e-08 {vdd} 1.6025e-08 0 1.8975e-08 0 1.9025e-08 {vdd} 2.1975e-08 {vdd} 2.2025e-08 0 2.4975e-08 0 2.5025e-08 {vdd} 2.7975e-08 {vdd} 2.8025e-08 0 3.6975e-08 0 3.7025e-08 {vdd})
vb_xor2_1 b_xor2_1 0 pwl(0 0 3.975e-09 0 4.025e-09 {vdd} 6.975e-09 {vdd} 7.025e-09 0 1.5975e-08 0 1.6025e-08 {vdd} 2.1975e-08 {vdd} 2.2025e-08 0 2.4975e-08 0 2.5025e-08 {vdd} 3.0975e-08 {vdd} 3.1025e-08 0 3.3975e-08 0 3.4025e-08 {vdd} 3.6975e-08 {vdd} 3.7025e-08 0)
vb_n_xor2_1 b_n_xor2_1 0 pwl(0 {vdd} 3.975e-09 {vdd} 4.025e-09 0 6.975e-09 0 7.025e-09 {vdd} 1.5975e-08 {vdd} 1.6025e-08 0 2.1975e-08 0 2.2025e-08 {vdd} 2.4975e-08 {vdd} 2.5025e-08 0 3.0975e-08 0 3.1025e-08 {vdd} 3.3975e-08 {vdd} 3.4025e-08 0 3.6975e-08 0 3.7025e-08 {vdd})
vexpect_x_xor2_1 expect_x_xor2_1 0 pwl(0 0 3.9995e-09 0 4.0005e-09 {vdd} 6.9995e-09 {vdd} 7.0005e-09 0 9.9995e-09 0 1.00005e-08 {vdd} 1.29995e-08 {vdd} 1.30005e-08 0 1.89995e-08 0 1.90005e-08 {vdd} 2.79995e-08 {vdd} 2.80005e-08 0 3.09995e-08 0 3.10005e-08 {vdd} 3.39995e-08 {vdd} 3.40005e-08 0)
vexpect_x_n_xor2_1 expect_x_n_xor2_1 0 pwl(0 {vdd} 3.9995e-09 {vdd} 4.0005e-09 0 6.9995e-09 0 7.0005e-09 {vdd} 9.9995e-09 {vdd} 1.00005e-08 0 1.29995e-08 0 1.30005e-08 {vdd} 1.89995e-08 {vdd} 1.90005e-08 0 2.79995e-08 0 2.80005e-08 {vdd} 3.09995e-08 {vdd} 3.10005e-08 0 3.39995e-08 0 3.40005e-08 {vdd})
xxor2_1 a_xor2_1 a_n_xor2_1 b_xor2_1 b_n_xor2_1 0 0 vdd vdd x_xor2_1 x_n_xor2_1 abtrack_hd__dcvs_xor2_1
cload_x_xor2_1 x_xor2_1 0 1e-14
cload_x_n_xor2_1 x_n_xor2_1 0 1e-14
* abtrack_hd__dcvs_ao21_1, instance ao21_1, 56 changes
va1_ao21_1 a1_ao21_1 0 pwl(0 0 2.1975e-08 0 2.2025e-08 {vdd} 2.4975e-08 {vdd} 2.5025e-08 0 2.7975e-08 0 2.8025e-08 {vdd} 3.0975e-08 {vdd} 3.1025e-08 0 3.3975e-08 0 3.4025e-08 {vdd} 3.6975e-08 {vdd} 3.7025e-08 0 3.9975e-08 0 4.0025e-08 {vdd} 4.2975e-08 {vdd} 4.3025e-08 0 5.7975e-08 0 5.8025e-08 {vdd} 6.0975e-08 {vdd} 6.1025e-08 0 6.3975e-08 0 6.4025e-08 {vdd} 6.6975e-08 {vdd} 6.7025e-08 0 6.9975e-08 0 7.0025e-08 {vdd} 7.2975e-08 {vdd} 7.3025e-08 0 7.5975e-08 0 7.6025e-08 {vdd} 7.8975e-08 {vdd} 7.9025e-08 0 8.7975e-08 0 8.8025e-08 {vdd} 9.0975e-08 {vdd} 9.1025e-08 0 9.3975e-08 0 9.4025e-08 {vdd} 9.6975e-08 {vdd} 9.7025e-08 0 9.9975e-08 0 1.00025e-07 {vdd} 1.02975e-07 {vdd} 1.03025e-07 0 1.05975e-07 0 1.06025e-07 {vdd} 1.08975e-07 {vdd} 1.09025e-07 0 1.11975e-07 0 1.12025e-07 {vdd} 1.14975e-07 {vdd} 1.15025e-07 0 1.17975e-07 0 1.18025e-07 {vdd} 1.20975e-07 {vdd} 1.21025e-07 0 1.23975e-07 0 1.24025e-07 {vdd} 1.26975e-07 {vdd} 1.27025e-07 0 1.29975e-07 0 1.30025e-07 {vdd} 1.68975e-07 {vdd} 1.69025e-07 0)
va1_n_ao21_1 a1_n_ao21_1 0 pwl(0 {vdd} 2.1975e-08 {vdd} 2.2025e-08 0 2.4975e-08 0 2.5025e-08 {vdd} 2.7975e-08 {vdd} 2.8025e-08 0 3.0975e-08 0 3.1025e-08 {vdd} 3.3975e-08 {vdd} 3.4025e-08 0 3.6975e-08 0 3.7025e-08 {vdd} 3.9975e-08 {vdd} 4.0025e-08 0 4.2975e-08 0 4.3025e-08 {vdd} 5.7975e-08 {vdd} 5.8025e-08 0 6.0975e-08 0 6.1025e-08 {vdd} 6.3975e-08 {vdd} 6.4025e-08 0 6.6975e-08 0 6.7025e-08 {vdd} 6.9975e-08 {vdd} 7.0025e-08 0 7.2975e-08 0 7.3025e-08 {vdd} 7.5975e-08 {vdd} 7.6025e-08 0 7.8975e-08 0 7.9025e-08 {vdd} 8.7975e-08 {vdd} 8.8025e-08 0 9.0975e-08 0 9.1025e-08 {vdd} 9.3975e-08 {vdd} 9.4025e-08 0 9.6975e-08 0 9.7025e-08 {vdd} 9.9975e-08 {vdd} 1.00025e-07 0 1.02975e-07 0 1.03025e-07 {vdd} 1.05975e-07 {vdd} 1.06025e-07 0 1.08975e-07 0 1.09025e-07 {vdd} 1.11975e-07 {vdd} 1.12025e-07 0 1.14975e-07 0 1.15025e-07 {vdd} 1.17975e-07 {vdd} 1.18025e-07 0 1.20975e-07 0 1.21025e-07 {vdd} 1.23975e-07 {vdd} 1.24025e-07 0 1.26975e-07 0 1.27025e-07 {vdd} 1.29975e-07 {vdd} 1.30025e-07 0 1.68975e-07 0 1.69025e-07 {vdd})
va2_ao21_1 a2_ao21_1 0 pwl(0 0 9.975e-09 0 1.0025e-08 {vdd} 1.2975e-08 {vdd} 1.3025e-08 0 1.5975e-08 0 1.6025e-08 {vdd} 1.8975e-08 {vdd} 1.9025e-08 0 3.3975e-08 0 3.4025e-08 {vdd} 3.6975e-08 {vdd} 3.7025e-08 0 3.9975e-08 0 4.0025e-08 {vdd} 4.2975e-08 {vdd} 4.3025e-08 0 4.5975e-08 0 4.6025e-08 {vdd} 4.8975e-08 {vdd} 4.9025e-08 0 5.1975e-08 0 5.2025e-08 {vdd} 5.4975e-08 {vdd} 5.5025e-08 0 6.9975e-08 0 7.0025e-08 {vdd} 7.2975e-08 {vdd} 7.3025e-08 0 7.5975e-08 0 7.6025e-08 {vdd} 8.7975e-08 {vdd} 8.8025e-08 0 9.0975e-08 0 9.1025e-08 {vdd} 9.3975e-08 {vdd} 9.4025e-08 0 9.6975e-08 0 9.7025e-08 {vdd} 1.11975e-07 {vdd} 1.12025e-07 0 1.14975e-07 0 1.15025e-07 {vdd} 1.17975e-07 {vdd} 1.18025e-07 0 1.20975e-07 0 1.21025e-07 {vdd} 1.32975e-07 {vdd} 1.33025e-07 0 1.41975e-07 0 1.42025e-07 {vdd} 1.44975e-07 {vdd} 1.45025e-07 0 1.47975e-07 0 1.48025e-07 {vdd} 1.50975e-07 {vdd} 1.51025e-07 0 1.53975e-07 0 1.54025e-07 {vdd} 1.56975e-07 {vdd} 1.57025e-07 0 1.59975e-07 0 1.60025e-07 {vdd} 1.68975e-07 {vdd} 1.69025e-07 0)
va2_n_ao21_1 a2_n_ao21_1 0 pwl(0 {vdd} 9.975e-09 {vdd} 1.0025e-08 0 1.2975e-08 0 1.3025e-08 {vdd} 1.5975e-08 {vdd} 1.6025e-08 0 1.8975e-08 0 1.9025e-08 {vdd} 3.3975e-08 {vdd} 3.4025e-08 0 3.6975e-08 0 3.7025e-08 {vdd} 3.9975e-08 {vdd} 4.0025e-08 0 4.2975e-08 0 4.3025e-08 {vdd} 4.5975e-08 {vdd} 4.6025e-08 0 4.8975e-08 0 4.9025e-08 {vdd} 5.1975e-08 {vdd} 5.2025e-08 0 5.4975e-08 0 5.5025e-08 {vdd} 6.9975e-08 {vdd} 7.0025e-08 0 7.2975e-08 0 7.3025e-08 {vdd} 7.5975e-08 {vdd} 7.6025e-08 0 8.7975e-08 0 8.8025e-08 {vdd} 9.0975e-08 {vdd} 9.1025e-08 0 9.3975e-08 0 9.4025e-08 {vdd} 9.6975e-08 {vdd} 9.7025e-08 0 1.11975e-07 0 1.12025e-07 {vdd} 1.14975e-07 {vdd} 1.15025e-07 0 1.17975e-07 0 1.18025e-07 {vdd} 1.20975e-07 {vdd} 1.21025e-07 0 1.32975e-07 0 1.33025e-07 {vdd} 1.41975e-07 {vdd} 1.42025e-07 0 1.44975e-07 0 1.45025e-07 {vdd} 1.47975e-07 {vdd} 1.48025e-07 0 1.50975e-07 0 1.51025e-07 {vdd} 1.53975e-07 {vdd} 1.54025e-07 0 1.56975e-07 0 1.57025e-07 {vdd} 1.59975e-07 {vdd} 1.60025e-07 0 1.68975e-07 0 1.69025e-07 {vdd})
vb1_ao21_1 b1_ao21_1 0 pwl(0 0 3.975e-09 0 4.025e-09 {vdd} 6.975e-09 {vdd} 7.025e-09 0 1.5975e-08 0 1.6025e-08 {vdd} 1.8975e-08 {vdd} 1.9025e-08 0 2.7975e-08 0 2.8025e-08 {vdd} 3.0975e-08 {vdd} 3.1025e-08 0 3.9975e-08 0 4.0025e-08 {vdd} 4.5975e-08 {vdd} 4.6025e-08 0 4.8975e-08 0 4.9025e-08 {vdd} 5.7975e-08 {vdd} 5.8025e-08 0 6.0975e-08 0 6.1025e-08 {vdd} 6.9975e-08 {vdd} 7.0025e-08 0 7.2975e-08 0 7.3025e-08 {vdd} 7.8975e-08 {vdd} 7.9025e-08 0 8.1975e-08 0 8.2025e-08 {vdd} 8.4975e-08 {vdd} 8.5025e-08 0 9.3975e-08 0 9.4025e-08 {vdd} 9.6975e-08 {vdd} 9.7025e-08 0 1.05975e-07 0 1.06025e-07 {vdd} 1.11975e-07 {vdd} 1.12025e-07 0 1.14975e-07 0 1.15025e-07 {vdd} 1.23975e-07 {vdd} 1.24025e-07 0 1.26975e-07 0 1.27025e-07 {vdd} 1.32975e-07 {vdd} 1.33025e-07 0 1.35975e-07 0 1.36025e-07 {vdd} 1.38975e-07 {vdd} 1.39025e-07 0 1.47975e-07 0 1.48025e-07 {vdd} 1.53975e-07 {vdd} 1.54025e-07 0 1.56975e-07 0 1.57025e-07 {vdd} 1.62975e-07 {vdd} 1.63025e-07 0 1.65975e-07 0 1.66025e-07 {vdd} 1.68975e-07 {vdd} 1.69025e-07 0)
vb1_n_ao21_1 b1_n_ao21_1 0 pwl(0 {vdd} 3.975e-09 {vdd} 4.025e-09 0 6.975e-09 0 7.025e-09 {vdd} 1.5975e-08 {vdd} 1.6025e-08 0 1.8975e-08 0 1.9025e-08 {vdd} 2.7975e-08 {vdd} 2.8025e-08 0 3.0975e-08 0 3.1025e-08 {vdd} 3.9975e-08 {vdd} 4.0025e-08 0 4.5975e-08 0 4.6025e-08 {vdd} 4.8975e-08 {vdd} 4.9025e-08 0 5.7975e-08 0 5.8025e-08 {vdd} 6.0975e-08 {vdd} 6.1025e-08 0 6.9975e-08 0 7.0025e-08 {vdd} 7.2975e-08 {vdd} 7.3025e-08 0 7.8975e-08 0 7.9025e-08 {vdd} 8.1975e-08 {vdd} 8.2025e-08 0 8.4975e-08 0 8.5025e-08 {vdd} 9.3975e-08 {vdd} 9.4025e-08 0 9.6975e-08 0 9.7025e-08 {vdd} 1.05975e-07 {vdd} 1.06025e-07 0 1.11975e-07 0 1.12025e-07 {vdd} 1.14975e-07 {vdd} 1.15025e-07 0 1.23975e-07 0 1.24025e-07 {vdd} 1.26975e-07 {vdd} 1.27025e-07 0 1.32975e-07 0 1.33025e-07 {vdd} 1.35975e-07 {vdd} 1.36025e-07 0 1.38975e-07 0 1.39025e-07 {vdd} 1.47975e-07 {vdd} 1.48025e-07 0 1.53975e-07 0 1.54025e-07 {vdd} 1.56975e-07 {vdd} 1.57025e-07 0 1.62975e-07 0 1.63025e-07 {vdd} 1.65975e-07 {vdd} 1.66025e-07 0 1.68975e-07 0 1.69025e-07 {vdd})
vexpect_x_ao21_1 expect_x_ao21_1 0 pwl(0 0 3.9995e-09 0 4.0005e-09 {vdd} 6.9995e-09 {vdd} 7.0005e-09 0 1.59995e-08 0 1.60005e-08 {vdd} 1.89995e-08 {vdd} 1.90005e-08 0 2.79995e-08 0 2.80005e-08 {vdd} 3.09995e-08 {vdd} 3.10005e-08 0 3.39995e-08 0 3.40005e-08 {vdd} 3.69995e-08 {vdd} 3.70005e-08 0 3.99995e-08 0 4.00005e-08 {vdd} 4.59995e-08 {vdd} 4.60005e-08 0 4.89995e-08 0 4.90005e-08 {vdd} 5.79995e-08 {vdd} 5.80005e-08 0 6.09995e-08 0 6.10005e-08 {vdd} 7.89995e-08 {vdd} 7.90005e-08 0 8.19995e-08 0 8.20005e-08 {vdd} 8.49995e-08 {vdd} 8.50005e-08 0 9.39995e-08 0 9.40005e-08 {vdd} 9.69995e-08 {vdd} 9.70005e-08 0 9.99995e-08 0 1.000005e-07 {vdd} 1.029995e-07 {vdd} 1.030005e-07 0 1.059995e-07 0 1.060005e-07 {vdd} 1.119995e-07 {vdd} 1.120005e-07 0 1.149995e-07 0 1.150005e-07 {vdd} 1.329995e-07 {vdd} 1.330005e-07 0 1.359995e-07 0 1.360005e-07 {vdd} 1.389995e-07 {vdd} 1.390005e-07 0 1.419995e-07 0 1.420005e-07 {vdd} 1.449995e-07 {vdd} 1.450005e-07 0 1.479995e-07 0 1.480005e-07 {vdd} 1.689995e-07 {vdd} 1.690005e-07 0)
vexpect_x_n_ao21_1 expect_x_n_ao21_1 0 pwl(0 {vdd} 3.9995e-09 {vdd} 4.0005e-09 0 6.9995e-09 0 7.0005e-09 {vdd} 1.59995e-08 {vdd} 1.60005e-08 0 1.89995e-08 0 1.90005e-08 {vdd} 2.79995e-08 {vdd} 2.80005e-08 0 3.09995e-08 0 3.10005e-08 {vdd} 3.39995e-08 {vdd} 3.40005e-08 0 3.69995e-08 0 3.70005e-08 {vdd} 3.99995e-08 {vdd} 4.00005e-08 0 4.59995e-08 0 4.60005e-08 {vdd} 4.89995e-08 {vdd} 4.90005e-08 0 5.79995e-08 0 5.80005e-08 {vdd} 6.09995e-08 {vdd} 6.10005e-08 0 7.89995e-08 0 7.90005e-08 {vdd} 8.19995e-08 {vdd} 8.20005e-08 0 8.49995e-08 0 8.50005e-08 {vdd} 9.39995e-08 {vdd} 9.40005e-08 0 9.69995e-08 0 9.70005e-08 {vdd} 9.99995e-08 {vdd} 1.000005e-07 0 1.029995e-07 0 1.030005e-07 {vdd} 1.059995e-07 {vdd} 1.060005e-07 0 1.119995e-07 0 1.120005e-07 {vdd} 1.149995e-07 {vdd} 1.150005e-07 0 1.329995e-07 0 1.330005e-07 {vdd} 1.359995e-07 {vdd} 1.360005e-07 0 1.389995e-07 0 1.390005e-07 {vdd} 1.419995e-07 {vdd} 1.420005e-07 0 1.449995e-07 0 1.450005e-07 {vdd} 1.479995e-07 {vdd} 1.480005e-07 0 1.689995e-07 0 1.690005e-07 {vdd})
xao21_1 a1_ao21_1 a1_n_ao21_1 a2_ao21_1 a2_n_ao21_1 b1_ao21_1 b1_n_ao21_1 0 0 vdd vdd x_ao21_1 x_n_ao21_1 abtrack_hd__dcvs_ao21_1
cload_x_ao21_1 x_ao21_1 0 1e-14
cload_x_n_ao21_1 x_n_ao21_1 0 1e-14
.control
tran 5e-12 1.72e-07 0 5e-12
linearize v(vdd) v(x_xor2_1) v(expect_x_xor2_1) v(x_n_xor2_1) v(expect_x_n_xor2_1) v(x_ao21_1) v(expect_x_ao21_1) v(x_n_ao21_1) v(expect_x_n_ao21_1)
let sign_xor2_1 = 2 * v(expect_x_xor2_1) / v(vdd) - 1
let sep_xor2_1 = 100 * (v(x_xor2_1) - v(x_n_xor2_1)) * sign_xor2_1 / v(vdd)
let bad_xor2_1 = (abs(v(x_xor2_1) - v(expect_x_xor2_1)) gt 0.1 * v(vdd)) or (abs(v(x_n_xor2_1) - v(expect_x_n_xor2_1)) gt 0.1 * v(vdd))
let swing_xor2_1 = 1e9
let correct_xor2_1 = 1
let settle_xor2_1 = 0
let swing_xor2_1_1 = sep_xor2_1[1390]
let ok_xor2_1_1 = 1 - bad_xor2_1[1390]
let late_xor2_1_1 = vecmax(bad_xor2_1[800,1390] * time[800,1390])
let settle_xor2_1_1 = (late_xor2_1_1 gt 0) * (late_xor2_1_1 + 5e-12 - 4e-09)
let swing_xor2_1 = (swing_xor2_1_1 lt swing_xor2_1) * swing_xor2_1_1 + (swing_xor2_1_1 ge swing_xor2_1) * swing_xor2_1
let correct_xor2_1 = correct_xor2_1 * ok_xor2_1_1
let settle_xor2_1 = (settle_xor2_1_1 gt settle_xor2_1) * settle_xor2_1_1 + (settle_xor2_1_1 le settle_xor2_1) * settle_xor2_1
let swing_xor2_1_2 = sep_xor2_1[1990]
let ok_xor2_1_2 = 1 - bad_xor2_1[1990]
let late_xor2_1_2 = vecmax(bad_xor2_1[1400,1990] * time[1400,1990])
let settle_xor2_1_2 = (late_xor2_1_2 gt 0) * (late_xor2_1_2 + 5e-12 - 7e-09)
let swing_xor2_1 = (swing_xor2_1_2 lt swing_xor2_1) * swing_xor2_1_2 + (swing_xor2_1_2 ge swing_xor2_1) * swing_xor2_1
let correct_xor2_1 = correct_xor2_1 * ok_xor2_1_2
let settle_xor2_1 = (settle_xor2_1_2 gt settle_xor2_1) * settle_xor2_1_2 + (settle_xor2_1_2 le settle_xor2_1) * settle_xor2_1
let swing_xor2_1_3 = sep_xor2_1[2590]
let ok_xor2_1_3 = 1 - bad_xor2_1[2590]
let late_xor2_1_3 = vecmax(bad_xor2_1[2000,2590] * time[2000,2590])
let settle_xor2_1_3 = (late_xor2_1_3 gt 0) * (late_xor2_1_3 + 5e-12 - 1e-08)
let swing_xor2_1 = (swing_xor2_1_3 lt swing_xor2_1) * swing_xor2_1_3 + (swing_xor2_1_3 ge swing_xor2_1) * swing_xor2_1
let correct_xor2_1 = correct_xor2_1 * ok_xor2_1_3
let settle_xor2_1 = (settle_xor2_1_3 gt settle_xor2_1) * settle_xor2_1_3 + (settle_xor2_1_3 le settle_xor2_1) * settle_xor2_1
let swing_xor2_1_4 = sep_xor2_1[3190]
let ok_xor2_1_4 = 1 - bad_xor2_1[3190]
let late_xor2_1_4 = vecmax(bad_xor2_1[2600,3190] * time[2600,3190])
let settle_xor2_1_4 = (late_xor2_1_4 gt 0) * (late_xor2_1_4 + 5e-12 - 1.3e-08)
let swing_xor2_1 = (swing_xor2_1_4 lt swing_xor2_1) * swing_xor2_1_4 + (swing_xor2_1_4 ge swing_xor2_1) * swing_xor2_1
let correct_xor2_1 = correct_xor2_1 * ok_xor2_1_4
let settle_xor2_1 = (settle_xor2_1_4 gt settle_xor2_1) * settle_xor2_1_4 + (settle_xor2_1_4 le settle_xor2_1) * settle_xor2_1
let swing_xor2_1_5 = sep_xor2_1[3790]
let ok_xor2_1_5 = 1 - bad_xor2_1[3790]
let late_xor2_1_5 = vecmax(bad_xor2_1[3200,3790] * time[3200,3790])
let settle_xor2_1_5 = (late_xor2_1_5 gt 0) * (late_xor2_1_5 + 5e-12 - 1.6e-08)
let swing_xor2_1 = (swing_xor2_1_5 lt swing_xor2_1) * swing_xor2_1_5 + (swing_xor2_1_5 ge swing_xor2_1) * swing_xor2_1
let correct_xor2_1 = correct_xor2_1 * ok_xor2_1_5
let settle_xor2_1 = (settle_xor2_1_5 gt settle_xor2_1) * settle_xor2_1_5 + (settle_xor2_1_5 le settle_xor2_1) * settle_xor2_1
let swing_xor2_1_6 = sep_xor2_1[4390]
let ok_xor2_1_6 = 1 - bad_xor2_1[4390]
let late_xor2_1_6 = vecmax(bad_xor2_1[3800,4390] * time[3800,4390])
let settle_xor2_1_6 = (late_xor2_1_6 gt 0) * (late_xor2_1_6 + 5e-12 - 1.9e-08)
let swing_xor2_1 = (swing_xor2_1_6 lt swing_xor2_1) * swing_xor2_1_6 + (swing_xor2_1_6 ge swing_xor2_1) * swing_xor2_1
let correct_xor2_1 = correct_xor2_1 * ok_xor2_1_6
let settle_xor2_1 = (settle_xor2_1_6 gt settle_xor2_1) * settle_xor2_1_6 + (settle_xor2_1_6 le settle_xor2_1) * settle_xor2_1
let swing_xor2_1_7 = sep_xor2_1[4990]
let ok_xor2_1_7 = 1 - bad_xor2_1[4990]
let late_xor2_1_7 = vecmax(bad_xor2_1[4400,4990] * time[4400,4990])
let settle_xor2_1_7 = (late_xor2_1_7 gt 0) * (late_xor2_1_7 + 5e-12 - 2.2e-08)
let swing_xor2_1 = (swing_xor2_1_7 lt swing_xor2_1) * swing_xor2_1_7 + (swing_xor2_1_7 ge swing_xor2_1) * swing_xor2_1
let correct_xor2_1 = correct_xor2_1 * ok_xor2_1_7
let settle_xor2_1 = (settle_xor2_1_7 gt settle_xor2_1) * settle_xor2_1_7 + (settle_xor2_1_7 le settle_xor2_1) * settle_xor2_1
let swing_xor2_1_8 = sep_xor2_1[5590]
let ok_xor2_1_8 = 1 - bad_xor2_1[5590]
let late_xor2_1_8 = vecmax(bad_xor2_1[5000,5590] * time[5000,5590])
let settle_xor2_1_8 = (late_xor2_1_8 gt 0) * (late_xor2_1_8 + 5e-12 - 2.5e-08)
let swing_xor2_1 = (swing_xor2_1_8 lt swing_xor2_1) * swing_xor2_1_8 + (swing_xor2_1_8 ge swing_xor2_1) * swing_xor2_1
let correct_xor2_1 = correct_xor2_1 * ok_xor2_1_8
let settle_xor2_1 = (settle_xor2_1_8 gt settle_xor2_1) * settle_xor2_1_8 + (settle_xor2_1_8 le settle_xor2_1) * settle_xor2_1
let swing_xor2_1_9 = sep_xor2_1[6190]
let ok_xor2_1_9 = 1 - bad_xor2_1[6190]
let late_xor2_1_9 = vecmax(bad_xor2_1[5600,6190] * time[5600,6190])
let settle_xor2_1_9 = (late_xor2_1_9 gt 0) * (late_xor2_1_9 + 5e-12 - 2.8e-08)
let swing_xor2_1 = (swing_xor2_1_9 lt swing_xor2_1) * swing_xor2_1_9 + (swing_xor2_1_9 ge swing_xor2_1) * swing_xor2_1
let correct_xor2_1 = correct_xor2_1 * ok_xor2_1_9
let settle_xor2_1 = (settle_xor2_1_9 gt settle_xor2_1) * settle_xor2_1_9 + (settle_xor2_1_9 le settle_xor2_1) * settle_xor2_1
let swing_xor2_1_10 = sep_xor2_1[6790]
let ok_xor2_1_10 = 1 - bad_xor2_1[6790]
let late_xor2_1_10 = vecmax(bad_xor2_1[6200,6790] * time[6200,6790])
let settle_xor2_1_10 = (late_xor2_1_10 gt 0) * (late_xor2_1_10 + 5e-12 - 3.1e-08)
let swing_xor2_1 = (swing_xor2_1_10 lt swing_xor2_1) * swing_xor2_1_10 + (swing_xor2_1_10 ge swing_xor2_1) * swing_xor2_1
let correct_xor2_1 = correct_xor2_1 * ok_xor2_1_10
let settle_xor2_1 = (settle_xor2_1_10 gt settle_xor2_1) * settle_xor2_1_10 + (settle_xor2_1_10 le settle_xor2_1) * settle_xor2_1
let swing_xor2_1_11 = sep_xor2_1[7390]
let ok_xor2_1_11 = 1 - bad_xor2_1[7390]
let late_xor2_1_11 = vecmax(bad_xor2_1[6800,7390] * time[6800,7390])
let settle_xor2_1_11 = (late_xor2_1_11 gt 0) * (late_xor2_1_11 + 5e-12 - 3.4e-08)
let swing_xor2_1 = (swing_xor2_1_11 lt swing_xor2_1) * swing_xor2_1_11 + (swing_xor2_1_11 ge swing_xor2_1) * swing_xor2_1
let correct_xor2_1 = correct_xor2_1 * ok_xor2_1_11
let settle_xor2_1 = (settle_xor2_1_11 gt settle_xor2_1) * settle_xor2_1_11 + (settle_xor2_1_11 le settle_xor2_1) * settle_xor2_1
let swing_xor2_1_12 = sep_xor2_1[7990]
let ok_xor2_1_12 = 1 - bad_xor2_1[7990]
let late_xor2_1_12 = vecmax(bad_xor2_1[7400,7990] * time[7400,7990])
let settle_xor2_1_12 = (late_xor2_1_12 gt 0) * (late_xor2_1_12 + 5e-12 - 3.7e-08)
let swing_xor2_1 = (swing_xor2_1_12 lt swing_xor2_1) * swing_xor2_1_12 + (swing_xor2_1_12 ge swing_xor2_1) * swing_xor2_1
let correct_xor2_1 = correct_xor2_1 * ok_xor2_1_12
let settle_xor2_1 = (settle_xor2_1_12 gt settle_xor2_1) * settle_xor2_1_12 + (settle_xor2_1_12 le settle_xor2_1) * settle_xor2_1
let sign_ao21_1 = 2 * v(expect_x_ao21_1) / v(vdd) - 1
let sep_ao21_1 = 100 * (v(x_ao21_1) - v(x_n_ao21_1)) * sign_ao21_1 / v(vdd)
let bad_ao21_1 = (abs(v(x_ao21_1) - v(expect_x_ao21_1)) gt 0.1 * v(vdd)) or (abs(v(x_n_ao21_1) - v(expect_x_n_ao21_1)) gt 0.1 * v(vdd))
let swing_ao21_1 = 1e9
let correct_ao21_1 = 1
let settle_ao21_1 = 0
let swing_ao21_1_1 = sep_ao21_1[1390]
let ok_ao21_1_1 = 1 - bad_ao21_1[1390]
let late_ao21_1_1 = vecmax(bad_ao21_1[800,1390] * time[800,1390])
let settle_ao21_1_1 = (late_ao21_1_1 gt 0) * (late_ao21_1_1 + 5e-12 - 4e-09)
let swing_ao21_1 = (swing_ao21_1_1 lt swing_ao21_1) * swing_ao21_1_1 + (swing_ao21_1_1 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_1
let settle_ao21_1 = (settle_ao21_1_1 gt settle_ao21_1) * settle_ao21_1_1 + (settle_ao21_1_1 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_2 = sep_ao21_1[1990]
let ok_ao21_1_2 = 1 - bad_ao21_1[1990]
let late_ao21_1_2 = vecmax(bad_ao21_1[1400,1990] * time[1400,1990])
let settle_ao21_1_2 = (late_ao21_1_2 gt 0) * (late_ao21_1_2 + 5e-12 - 7e-09)
let swing_ao21_1 = (swing_ao21_1_2 lt swing_ao21_1) * swing_ao21_1_2 + (swing_ao21_1_2 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_2
let settle_ao21_1 = (settle_ao21_1_2 gt settle_ao21_1) * settle_ao21_1_2 + (settle_ao21_1_2 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_3 = sep_ao21_1[2590]
let ok_ao21_1_3 = 1 - bad_ao21_1[2590]
let late_ao21_1_3 = vecmax(bad_ao21_1[2000,2590] * time[2000,2590])
let settle_ao21_1_3 = (late_ao21_1_3 gt 0) * (late_ao21_1_3 + 5e-12 - 1e-08)
let swing_ao21_1 = (swing_ao21_1_3 lt swing_ao21_1) * swing_ao21_1_3 + (swing_ao21_1_3 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_3
let settle_ao21_1 = (settle_ao21_1_3 gt settle_ao21_1) * settle_ao21_1_3 + (settle_ao21_1_3 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_4 = sep_ao21_1[3190]
let ok_ao21_1_4 = 1 - bad_ao21_1[3190]
let late_ao21_1_4 = vecmax(bad_ao21_1[2600,3190] * time[2600,3190])
let settle_ao21_1_4 = (late_ao21_1_4 gt 0) * (late_ao21_1_4 + 5e-12 - 1.3e-08)
let swing_ao21_1 = (swing_ao21_1_4 lt swing_ao21_1) * swing_ao21_1_4 + (swing_ao21_1_4 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_4
let settle_ao21_1 = (settle_ao21_1_4 gt settle_ao21_1) * settle_ao21_1_4 + (settle_ao21_1_4 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_5 = sep_ao21_1[3790]
let ok_ao21_1_5 = 1 - bad_ao21_1[3790]
let late_ao21_1_5 = vecmax(bad_ao21_1[3200,3790] * time[3200,3790])
let settle_ao21_1_5 = (late_ao21_1_5 gt 0) * (late_ao21_1_5 + 5e-12 - 1.6e-08)
let swing_ao21_1 = (swing_ao21_1_5 lt swing_ao21_1) * swing_ao21_1_5 + (swing_ao21_1_5 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_5
let settle_ao21_1 = (settle_ao21_1_5 gt settle_ao21_1) * settle_ao21_1_5 + (settle_ao21_1_5 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_6 = sep_ao21_1[4390]
let ok_ao21_1_6 = 1 - bad_ao21_1[4390]
let late_ao21_1_6 = vecmax(bad_ao21_1[3800,4390] * time[3800,4390])
let settle_ao21_1_6 = (late_ao21_1_6 gt 0) * (late_ao21_1_6 + 5e-12 - 1.9e-08)
let swing_ao21_1 = (swing_ao21_1_6 lt swing_ao21_1) * swing_ao21_1_6 + (swing_ao21_1_6 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_6
let settle_ao21_1 = (settle_ao21_1_6 gt settle_ao21_1) * settle_ao21_1_6 + (settle_ao21_1_6 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_7 = sep_ao21_1[4990]
let ok_ao21_1_7 = 1 - bad_ao21_1[4990]
let late_ao21_1_7 = vecmax(bad_ao21_1[4400,4990] * time[4400,4990])
let settle_ao21_1_7 = (late_ao21_1_7 gt 0) * (late_ao21_1_7 + 5e-12 - 2.2e-08)
let swing_ao21_1 = (swing_ao21_1_7 lt swing_ao21_1) * swing_ao21_1_7 + (swing_ao21_1_7 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_7
let settle_ao21_1 = (settle_ao21_1_7 gt settle_ao21_1) * settle_ao21_1_7 + (settle_ao21_1_7 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_8 = sep_ao21_1[5590]
let ok_ao21_1_8 = 1 - bad_ao21_1[5590]
let late_ao21_1_8 = vecmax(bad_ao21_1[5000,5590] * time[5000,5590])
let settle_ao21_1_8 = (late_ao21_1_8 gt 0) * (late_ao21_1_8 + 5e-12 - 2.5e-08)
let swing_ao21_1 = (swing_ao21_1_8 lt swing_ao21_1) * swing_ao21_1_8 + (swing_ao21_1_8 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_8
let settle_ao21_1 = (settle_ao21_1_8 gt settle_ao21_1) * settle_ao21_1_8 + (settle_ao21_1_8 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_9 = sep_ao21_1[6190]
let ok_ao21_1_9 = 1 - bad_ao21_1[6190]
let late_ao21_1_9 = vecmax(bad_ao21_1[5600,6190] * time[5600,6190])
let settle_ao21_1_9 = (late_ao21_1_9 gt 0) * (late_ao21_1_9 + 5e-12 - 2.8e-08)
let swing_ao21_1 = (swing_ao21_1_9 lt swing_ao21_1) * swing_ao21_1_9 + (swing_ao21_1_9 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_9
let settle_ao21_1 = (settle_ao21_1_9 gt settle_ao21_1) * settle_ao21_1_9 + (settle_ao21_1_9 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_10 = sep_ao21_1[6790]
let ok_ao21_1_10 = 1 - bad_ao21_1[6790]
let late_ao21_1_10 = vecmax(bad_ao21_1[6200,6790] * time[6200,6790])
let settle_ao21_1_10 = (late_ao21_1_10 gt 0) * (late_ao21_1_10 + 5e-12 - 3.1e-08)
let swing_ao21_1 = (swing_ao21_1_10 lt swing_ao21_1) * swing_ao21_1_10 + (swing_ao21_1_10 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_10
let settle_ao21_1 = (settle_ao21_1_10 gt settle_ao21_1) * settle_ao21_1_10 + (settle_ao21_1_10 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_11 = sep_ao21_1[7390]
let ok_ao21_1_11 = 1 - bad_ao21_1[7390]
let late_ao21_1_11 = vecmax(bad_ao21_1[6800,7390] * time[6800,7390])
let settle_ao21_1_11 = (late_ao21_1_11 gt 0) * (late_ao21_1_11 + 5e-12 - 3.4e-08)
let swing_ao21_1 = (swing_ao21_1_11 lt swing_ao21_1) * swing_ao21_1_11 + (swing_ao21_1_11 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_11
let settle_ao21_1 = (settle_ao21_1_11 gt settle_ao21_1) * settle_ao21_1_11 + (settle_ao21_1_11 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_12 = sep_ao21_1[7990]
let ok_ao21_1_12 = 1 - bad_ao21_1[7990]
let late_ao21_1_12 = vecmax(bad_ao21_1[7400,7990] * time[7400,7990])
let settle_ao21_1_12 = (late_ao21_1_12 gt 0) * (late_ao21_1_12 + 5e-12 - 3.7e-08)
let swing_ao21_1 = (swing_ao21_1_12 lt swing_ao21_1) * swing_ao21_1_12 + (swing_ao21_1_12 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_12
let settle_ao21_1 = (settle_ao21_1_12 gt settle_ao21_1) * settle_ao21_1_12 + (settle_ao21_1_12 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_13 = sep_ao21_1[8590]
let ok_ao21_1_13 = 1 - bad_ao21_1[8590]
let late_ao21_1_13 = vecmax(bad_ao21_1[8000,8590] * time[8000,8590])
let settle_ao21_1_13 = (late_ao21_1_13 gt 0) * (late_ao21_1_13 + 5e-12 - 4e-08)
let swing_ao21_1 = (swing_ao21_1_13 lt swing_ao21_1) * swing_ao21_1_13 + (swing_ao21_1_13 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_13
let settle_ao21_1 = (settle_ao21_1_13 gt settle_ao21_1) * settle_ao21_1_13 + (settle_ao21_1_13 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_14 = sep_ao21_1[9190]
let ok_ao21_1_14 = 1 - bad_ao21_1[9190]
let late_ao21_1_14 = vecmax(bad_ao21_1[8600,9190] * time[8600,9190])
let settle_ao21_1_14 = (late_ao21_1_14 gt 0) * (late_ao21_1_14 + 5e-12 - 4.3e-08)
let swing_ao21_1 = (swing_ao21_1_14 lt swing_ao21_1) * swing_ao21_1_14 + (swing_ao21_1_14 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_14
let settle_ao21_1 = (settle_ao21_1_14 gt settle_ao21_1) * settle_ao21_1_14 + (settle_ao21_1_14 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_15 = sep_ao21_1[9790]
let ok_ao21_1_15 = 1 - bad_ao21_1[9790]
let late_ao21_1_15 = vecmax(bad_ao21_1[9200,9790] * time[9200,9790])
let settle_ao21_1_15 = (late_ao21_1_15 gt 0) * (late_ao21_1_15 + 5e-12 - 4.6e-08)
let swing_ao21_1 = (swing_ao21_1_15 lt swing_ao21_1) * swing_ao21_1_15 + (swing_ao21_1_15 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_15
let settle_ao21_1 = (settle_ao21_1_15 gt settle_ao21_1) * settle_ao21_1_15 + (settle_ao21_1_15 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_16 = sep_ao21_1[10390]
let ok_ao21_1_16 = 1 - bad_ao21_1[10390]
let late_ao21_1_16 = vecmax(bad_ao21_1[9800,10390] * time[9800,10390])
let settle_ao21_1_16 = (late_ao21_1_16 gt 0) * (late_ao21_1_16 + 5e-12 - 4.9e-08)
let swing_ao21_1 = (swing_ao21_1_16 lt swing_ao21_1) * swing_ao21_1_16 + (swing_ao21_1_16 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_16
let settle_ao21_1 = (settle_ao21_1_16 gt settle_ao21_1) * settle_ao21_1_16 + (settle_ao21_1_16 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_17 = sep_ao21_1[10990]
let ok_ao21_1_17 = 1 - bad_ao21_1[10990]
let late_ao21_1_17 = vecmax(bad_ao21_1[10400,10990] * time[10400,10990])
let settle_ao21_1_17 = (late_ao21_1_17 gt 0) * (late_ao21_1_17 + 5e-12 - 5.2e-08)
let swing_ao21_1 = (swing_ao21_1_17 lt swing_ao21_1) * swing_ao21_1_17 + (swing_ao21_1_17 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_17
let settle_ao21_1 = (settle_ao21_1_17 gt settle_ao21_1) * settle_ao21_1_17 + (settle_ao21_1_17 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_18 = sep_ao21_1[11590]
let ok_ao21_1_18 = 1 - bad_ao21_1[11590]
let late_ao21_1_18 = vecmax(bad_ao21_1[11000,11590] * time[11000,11590])
let settle_ao21_1_18 = (late_ao21_1_18 gt 0) * (late_ao21_1_18 + 5e-12 - 5.5e-08)
let swing_ao21_1 = (swing_ao21_1_18 lt swing_ao21_1) * swing_ao21_1_18 + (swing_ao21_1_18 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_18
let settle_ao21_1 = (settle_ao21_1_18 gt settle_ao21_1) * settle_ao21_1_18 + (settle_ao21_1_18 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_19 = sep_ao21_1[12190]
let ok_ao21_1_19 = 1 - bad_ao21_1[12190]
let late_ao21_1_19 = vecmax(bad_ao21_1[11600,12190] * time[11600,12190])
let settle_ao21_1_19 = (late_ao21_1_19 gt 0) * (late_ao21_1_19 + 5e-12 - 5.8e-08)
let swing_ao21_1 = (swing_ao21_1_19 lt swing_ao21_1) * swing_ao21_1_19 + (swing_ao21_1_19 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_19
let settle_ao21_1 = (settle_ao21_1_19 gt settle_ao21_1) * settle_ao21_1_19 + (settle_ao21_1_19 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_20 = sep_ao21_1[12790]
let ok_ao21_1_20 = 1 - bad_ao21_1[12790]
let late_ao21_1_20 = vecmax(bad_ao21_1[12200,12790] * time[12200,12790])
let settle_ao21_1_20 = (late_ao21_1_20 gt 0) * (late_ao21_1_20 + 5e-12 - 6.1e-08)
let swing_ao21_1 = (swing_ao21_1_20 lt swing_ao21_1) * swing_ao21_1_20 + (swing_ao21_1_20 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_20
let settle_ao21_1 = (settle_ao21_1_20 gt settle_ao21_1) * settle_ao21_1_20 + (settle_ao21_1_20 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_21 = sep_ao21_1[13390]
let ok_ao21_1_21 = 1 - bad_ao21_1[13390]
let late_ao21_1_21 = vecmax(bad_ao21_1[12800,13390] * time[12800,13390])
let settle_ao21_1_21 = (late_ao21_1_21 gt 0) * (late_ao21_1_21 + 5e-12 - 6.4e-08)
let swing_ao21_1 = (swing_ao21_1_21 lt swing_ao21_1) * swing_ao21_1_21 + (swing_ao21_1_21 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_21
let settle_ao21_1 = (settle_ao21_1_21 gt settle_ao21_1) * settle_ao21_1_21 + (settle_ao21_1_21 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_22 = sep_ao21_1[13990]
let ok_ao21_1_22 = 1 - bad_ao21_1[13990]
let late_ao21_1_22 = vecmax(bad_ao21_1[13400,13990] * time[13400,13990])
let settle_ao21_1_22 = (late_ao21_1_22 gt 0) * (late_ao21_1_22 + 5e-12 - 6.7e-08)
let swing_ao21_1 = (swing_ao21_1_22 lt swing_ao21_1) * swing_ao21_1_22 + (swing_ao21_1_22 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_22
let settle_ao21_1 = (settle_ao21_1_22 gt settle_ao21_1) * settle_ao21_1_22 + (settle_ao21_1_22 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_23 = sep_ao21_1[14590]
let ok_ao21_1_23 = 1 - bad_ao21_1[14590]
let late_ao21_1_23 = vecmax(bad_ao21_1[14000,14590] * time[14000,14590])
let settle_ao21_1_23 = (late_ao21_1_23 gt 0) * (late_ao21_1_23 + 5e-12 - 7e-08)
let swing_ao21_1 = (swing_ao21_1_23 lt swing_ao21_1) * swing_ao21_1_23 + (swing_ao21_1_23 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_23
let settle_ao21_1 = (settle_ao21_1_23 gt settle_ao21_1) * settle_ao21_1_23 + (settle_ao21_1_23 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_24 = sep_ao21_1[15190]
let ok_ao21_1_24 = 1 - bad_ao21_1[15190]
let late_ao21_1_24 = vecmax(bad_ao21_1[14600,15190] * time[14600,15190])
let settle_ao21_1_24 = (late_ao21_1_24 gt 0) * (late_ao21_1_24 + 5e-12 - 7.3e-08)
let swing_ao21_1 = (swing_ao21_1_24 lt swing_ao21_1) * swing_ao21_1_24 + (swing_ao21_1_24 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_24
let settle_ao21_1 = (settle_ao21_1_24 gt settle_ao21_1) * settle_ao21_1_24 + (settle_ao21_1_24 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_25 = sep_ao21_1[15790]
let ok_ao21_1_25 = 1 - bad_ao21_1[15790]
let late_ao21_1_25 = vecmax(bad_ao21_1[15200,15790] * time[15200,15790])
let settle_ao21_1_25 = (late_ao21_1_25 gt 0) * (late_ao21_1_25 + 5e-12 - 7.6e-08)
let swing_ao21_1 = (swing_ao21_1_25 lt swing_ao21_1) * swing_ao21_1_25 + (swing_ao21_1_25 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_25
let settle_ao21_1 = (settle_ao21_1_25 gt settle_ao21_1) * settle_ao21_1_25 + (settle_ao21_1_25 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_26 = sep_ao21_1[16390]
let ok_ao21_1_26 = 1 - bad_ao21_1[16390]
let late_ao21_1_26 = vecmax(bad_ao21_1[15800,16390] * time[15800,16390])
let settle_ao21_1_26 = (late_ao21_1_26 gt 0) * (late_ao21_1_26 + 5e-12 - 7.9e-08)
let swing_ao21_1 = (swing_ao21_1_26 lt swing_ao21_1) * swing_ao21_1_26 + (swing_ao21_1_26 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_26
let settle_ao21_1 = (settle_ao21_1_26 gt settle_ao21_1) * settle_ao21_1_26 + (settle_ao21_1_26 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_27 = sep_ao21_1[16990]
let ok_ao21_1_27 = 1 - bad_ao21_1[16990]
let late_ao21_1_27 = vecmax(bad_ao21_1[16400,16990] * time[16400,16990])
let settle_ao21_1_27 = (late_ao21_1_27 gt 0) * (late_ao21_1_27 + 5e-12 - 8.2e-08)
let swing_ao21_1 = (swing_ao21_1_27 lt swing_ao21_1) * swing_ao21_1_27 + (swing_ao21_1_27 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_27
let settle_ao21_1 = (settle_ao21_1_27 gt settle_ao21_1) * settle_ao21_1_27 + (settle_ao21_1_27 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_28 = sep_ao21_1[17590]
let ok_ao21_1_28 = 1 - bad_ao21_1[17590]
let late_ao21_1_28 = vecmax(bad_ao21_1[17000,17590] * time[17000,17590])
let settle_ao21_1_28 = (late_ao21_1_28 gt 0) * (late_ao21_1_28 + 5e-12 - 8.5e-08)
let swing_ao21_1 = (swing_ao21_1_28 lt swing_ao21_1) * swing_ao21_1_28 + (swing_ao21_1_28 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_28
let settle_ao21_1 = (settle_ao21_1_28 gt settle_ao21_1) * settle_ao21_1_28 + (settle_ao21_1_28 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_29 = sep_ao21_1[18190]
let ok_ao21_1_29 = 1 - bad_ao21_1[18190]
let late_ao21_1_29 = vecmax(bad_ao21_1[17600,18190] * time[17600,18190])
let settle_ao21_1_29 = (late_ao21_1_29 gt 0) * (late_ao21_1_29 + 5e-12 - 8.8e-08)
let swing_ao21_1 = (swing_ao21_1_29 lt swing_ao21_1) * swing_ao21_1_29 + (swing_ao21_1_29 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_29
let settle_ao21_1 = (settle_ao21_1_29 gt settle_ao21_1) * settle_ao21_1_29 + (settle_ao21_1_29 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_30 = sep_ao21_1[18790]
let ok_ao21_1_30 = 1 - bad_ao21_1[18790]
let late_ao21_1_30 = vecmax(bad_ao21_1[18200,18790] * time[18200,18790])
let settle_ao21_1_30 = (late_ao21_1_30 gt 0) * (late_ao21_1_30 + 5e-12 - 9.1e-08)
let swing_ao21_1 = (swing_ao21_1_30 lt swing_ao21_1) * swing_ao21_1_30 + (swing_ao21_1_30 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_30
let settle_ao21_1 = (settle_ao21_1_30 gt settle_ao21_1) * settle_ao21_1_30 + (settle_ao21_1_30 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_31 = sep_ao21_1[19390]
let ok_ao21_1_31 = 1 - bad_ao21_1[19390]
let late_ao21_1_31 = vecmax(bad_ao21_1[18800,19390] * time[18800,19390])
let settle_ao21_1_31 = (late_ao21_1_31 gt 0) * (late_ao21_1_31 + 5e-12 - 9.4e-08)
let swing_ao21_1 = (swing_ao21_1_31 lt swing_ao21_1) * swing_ao21_1_31 + (swing_ao21_1_31 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_31
let settle_ao21_1 = (settle_ao21_1_31 gt settle_ao21_1) * settle_ao21_1_31 + (settle_ao21_1_31 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_32 = sep_ao21_1[19990]
let ok_ao21_1_32 = 1 - bad_ao21_1[19990]
let late_ao21_1_32 = vecmax(bad_ao21_1[19400,19990] * time[19400,19990])
let settle_ao21_1_32 = (late_ao21_1_32 gt 0) * (late_ao21_1_32 + 5e-12 - 9.7e-08)
let swing_ao21_1 = (swing_ao21_1_32 lt swing_ao21_1) * swing_ao21_1_32 + (swing_ao21_1_32 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_32
let settle_ao21_1 = (settle_ao21_1_32 gt settle_ao21_1) * settle_ao21_1_32 + (settle_ao21_1_32 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_33 = sep_ao21_1[20590]
let ok_ao21_1_33 = 1 - bad_ao21_1[20590]
let late_ao21_1_33 = vecmax(bad_ao21_1[20000,20590] * time[20000,20590])
let settle_ao21_1_33 = (late_ao21_1_33 gt 0) * (late_ao21_1_33 + 5e-12 - 1e-07)
let swing_ao21_1 = (swing_ao21_1_33 lt swing_ao21_1) * swing_ao21_1_33 + (swing_ao21_1_33 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_33
let settle_ao21_1 = (settle_ao21_1_33 gt settle_ao21_1) * settle_ao21_1_33 + (settle_ao21_1_33 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_34 = sep_ao21_1[21190]
let ok_ao21_1_34 = 1 - bad_ao21_1[21190]
let late_ao21_1_34 = vecmax(bad_ao21_1[20600,21190] * time[20600,21190])
let settle_ao21_1_34 = (late_ao21_1_34 gt 0) * (late_ao21_1_34 + 5e-12 - 1.03e-07)
let swing_ao21_1 = (swing_ao21_1_34 lt swing_ao21_1) * swing_ao21_1_34 + (swing_ao21_1_34 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_34
let settle_ao21_1 = (settle_ao21_1_34 gt settle_ao21_1) * settle_ao21_1_34 + (settle_ao21_1_34 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_35 = sep_ao21_1[21790]
let ok_ao21_1_35 = 1 - bad_ao21_1[21790]
let late_ao21_1_35 = vecmax(bad_ao21_1[21200,21790] * time[21200,21790])
let settle_ao21_1_35 = (late_ao21_1_35 gt 0) * (late_ao21_1_35 + 5e-12 - 1.06e-07)
let swing_ao21_1 = (swing_ao21_1_35 lt swing_ao21_1) * swing_ao21_1_35 + (swing_ao21_1_35 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_35
let settle_ao21_1 = (settle_ao21_1_35 gt settle_ao21_1) * settle_ao21_1_35 + (settle_ao21_1_35 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_36 = sep_ao21_1[22390]
let ok_ao21_1_36 = 1 - bad_ao21_1[22390]
let late_ao21_1_36 = vecmax(bad_ao21_1[21800,22390] * time[21800,22390])
let settle_ao21_1_36 = (late_ao21_1_36 gt 0) * (late_ao21_1_36 + 5e-12 - 1.09e-07)
let swing_ao21_1 = (swing_ao21_1_36 lt swing_ao21_1) * swing_ao21_1_36 + (swing_ao21_1_36 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_36
let settle_ao21_1 = (settle_ao21_1_36 gt settle_ao21_1) * settle_ao21_1_36 + (settle_ao21_1_36 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_37 = sep_ao21_1[22990]
let ok_ao21_1_37 = 1 - bad_ao21_1[22990]
let late_ao21_1_37 = vecmax(bad_ao21_1[22400,22990] * time[22400,22990])
let settle_ao21_1_37 = (late_ao21_1_37 gt 0) * (late_ao21_1_37 + 5e-12 - 1.12e-07)
let swing_ao21_1 = (swing_ao21_1_37 lt swing_ao21_1) * swing_ao21_1_37 + (swing_ao21_1_37 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_37
let settle_ao21_1 = (settle_ao21_1_37 gt settle_ao21_1) * settle_ao21_1_37 + (settle_ao21_1_37 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_38 = sep_ao21_1[23590]
let ok_ao21_1_38 = 1 - bad_ao21_1[23590]
let late_ao21_1_38 = vecmax(bad_ao21_1[23000,23590] * time[23000,23590])
let settle_ao21_1_38 = (late_ao21_1_38 gt 0) * (late_ao21_1_38 + 5e-12 - 1.15e-07)
let swing_ao21_1 = (swing_ao21_1_38 lt swing_ao21_1) * swing_ao21_1_38 + (swing_ao21_1_38 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_38
let settle_ao21_1 = (settle_ao21_1_38 gt settle_ao21_1) * settle_ao21_1_38 + (settle_ao21_1_38 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_39 = sep_ao21_1[24190]
let ok_ao21_1_39 = 1 - bad_ao21_1[24190]
let late_ao21_1_39 = vecmax(bad_ao21_1[23600,24190] * time[23600,24190])
let settle_ao21_1_39 = (late_ao21_1_39 gt 0) * (late_ao21_1_39 + 5e-12 - 1.18e-07)
let swing_ao21_1 = (swing_ao21_1_39 lt swing_ao21_1) * swing_ao21_1_39 + (swing_ao21_1_39 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_39
let settle_ao21_1 = (settle_ao21_1_39 gt settle_ao21_1) * settle_ao21_1_39 + (settle_ao21_1_39 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_40 = sep_ao21_1[24790]
let ok_ao21_1_40 = 1 - bad_ao21_1[24790]
let late_ao21_1_40 = vecmax(bad_ao21_1[24200,24790] * time[24200,24790])
let settle_ao21_1_40 = (late_ao21_1_40 gt 0) * (late_ao21_1_40 + 5e-12 - 1.21e-07)
let swing_ao21_1 = (swing_ao21_1_40 lt swing_ao21_1) * swing_ao21_1_40 + (swing_ao21_1_40 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_40
let settle_ao21_1 = (settle_ao21_1_40 gt settle_ao21_1) * settle_ao21_1_40 + (settle_ao21_1_40 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_41 = sep_ao21_1[25390]
let ok_ao21_1_41 = 1 - bad_ao21_1[25390]
let late_ao21_1_41 = vecmax(bad_ao21_1[24800,25390] * time[24800,25390])
let settle_ao21_1_41 = (late_ao21_1_41 gt 0) * (late_ao21_1_41 + 5e-12 - 1.24e-07)
let swing_ao21_1 = (swing_ao21_1_41 lt swing_ao21_1) * swing_ao21_1_41 + (swing_ao21_1_41 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_41
let settle_ao21_1 = (settle_ao21_1_41 gt settle_ao21_1) * settle_ao21_1_41 + (settle_ao21_1_41 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_42 = sep_ao21_1[25990]
let ok_ao21_1_42 = 1 - bad_ao21_1[25990]
let late_ao21_1_42 = vecmax(bad_ao21_1[25400,25990] * time[25400,25990])
let settle_ao21_1_42 = (late_ao21_1_42 gt 0) * (late_ao21_1_42 + 5e-12 - 1.27e-07)
let swing_ao21_1 = (swing_ao21_1_42 lt swing_ao21_1) * swing_ao21_1_42 + (swing_ao21_1_42 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_42
let settle_ao21_1 = (settle_ao21_1_42 gt settle_ao21_1) * settle_ao21_1_42 + (settle_ao21_1_42 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_43 = sep_ao21_1[26590]
let ok_ao21_1_43 = 1 - bad_ao21_1[26590]
let late_ao21_1_43 = vecmax(bad_ao21_1[26000,26590] * time[26000,26590])
let settle_ao21_1_43 = (late_ao21_1_43 gt 0) * (late_ao21_1_43 + 5e-12 - 1.3e-07)
let swing_ao21_1 = (swing_ao21_1_43 lt swing_ao21_1) * swing_ao21_1_43 + (swing_ao21_1_43 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_43
let settle_ao21_1 = (settle_ao21_1_43 gt settle_ao21_1) * settle_ao21_1_43 + (settle_ao21_1_43 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_44 = sep_ao21_1[27190]
let ok_ao21_1_44 = 1 - bad_ao21_1[27190]
let late_ao21_1_44 = vecmax(bad_ao21_1[26600,27190] * time[26600,27190])
let settle_ao21_1_44 = (late_ao21_1_44 gt 0) * (late_ao21_1_44 + 5e-12 - 1.33e-07)
let swing_ao21_1 = (swing_ao21_1_44 lt swing_ao21_1) * swing_ao21_1_44 + (swing_ao21_1_44 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_44
let settle_ao21_1 = (settle_ao21_1_44 gt settle_ao21_1) * settle_ao21_1_44 + (settle_ao21_1_44 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_45 = sep_ao21_1[27790]
let ok_ao21_1_45 = 1 - bad_ao21_1[27790]
let late_ao21_1_45 = vecmax(bad_ao21_1[27200,27790] * time[27200,27790])
let settle_ao21_1_45 = (late_ao21_1_45 gt 0) * (late_ao21_1_45 + 5e-12 - 1.36e-07)
let swing_ao21_1 = (swing_ao21_1_45 lt swing_ao21_1) * swing_ao21_1_45 + (swing_ao21_1_45 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_45
let settle_ao21_1 = (settle_ao21_1_45 gt settle_ao21_1) * settle_ao21_1_45 + (settle_ao21_1_45 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_46 = sep_ao21_1[28390]
let ok_ao21_1_46 = 1 - bad_ao21_1[28390]
let late_ao21_1_46 = vecmax(bad_ao21_1[27800,28390] * time[27800,28390])
let settle_ao21_1_46 = (late_ao21_1_46 gt 0) * (late_ao21_1_46 + 5e-12 - 1.39e-07)
let swing_ao21_1 = (swing_ao21_1_46 lt swing_ao21_1) * swing_ao21_1_46 + (swing_ao21_1_46 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_46
let settle_ao21_1 = (settle_ao21_1_46 gt settle_ao21_1) * settle_ao21_1_46 + (settle_ao21_1_46 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_47 = sep_ao21_1[28990]
let ok_ao21_1_47 = 1 - bad_ao21_1[28990]
let late_ao21_1_47 = vecmax(bad_ao21_1[28400,28990] * time[28400,28990])
let settle_ao21_1_47 = (late_ao21_1_47 gt 0) * (late_ao21_1_47 + 5e-12 - 1.42e-07)
let swing_ao21_1 = (swing_ao21_1_47 lt swing_ao21_1) * swing_ao21_1_47 + (swing_ao21_1_47 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_47
let settle_ao21_1 = (settle_ao21_1_47 gt settle_ao21_1) * settle_ao21_1_47 + (settle_ao21_1_47 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_48 = sep_ao21_1[29590]
let ok_ao21_1_48 = 1 - bad_ao21_1[29590]
let late_ao21_1_48 = vecmax(bad_ao21_1[29000,29590] * time[29000,29590])
let settle_ao21_1_48 = (late_ao21_1_48 gt 0) * (late_ao21_1_48 + 5e-12 - 1.45e-07)
let swing_ao21_1 = (swing_ao21_1_48 lt swing_ao21_1) * swing_ao21_1_48 + (swing_ao21_1_48 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_48
let settle_ao21_1 = (settle_ao21_1_48 gt settle_ao21_1) * settle_ao21_1_48 + (settle_ao21_1_48 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_49 = sep_ao21_1[30190]
let ok_ao21_1_49 = 1 - bad_ao21_1[30190]
let late_ao21_1_49 = vecmax(bad_ao21_1[29600,30190] * time[29600,30190])
let settle_ao21_1_49 = (late_ao21_1_49 gt 0) * (late_ao21_1_49 + 5e-12 - 1.48e-07)
let swing_ao21_1 = (swing_ao21_1_49 lt swing_ao21_1) * swing_ao21_1_49 + (swing_ao21_1_49 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_49
let settle_ao21_1 = (settle_ao21_1_49 gt settle_ao21_1) * settle_ao21_1_49 + (settle_ao21_1_49 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_50 = sep_ao21_1[30790]
let ok_ao21_1_50 = 1 - bad_ao21_1[30790]
let late_ao21_1_50 = vecmax(bad_ao21_1[30200,30790] * time[30200,30790])
let settle_ao21_1_50 = (late_ao21_1_50 gt 0) * (late_ao21_1_50 + 5e-12 - 1.51e-07)
let swing_ao21_1 = (swing_ao21_1_50 lt swing_ao21_1) * swing_ao21_1_50 + (swing_ao21_1_50 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_50
let settle_ao21_1 = (settle_ao21_1_50 gt settle_ao21_1) * settle_ao21_1_50 + (settle_ao21_1_50 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_51 = sep_ao21_1[31390]
let ok_ao21_1_51 = 1 - bad_ao21_1[31390]
let late_ao21_1_51 = vecmax(bad_ao21_1[30800,31390] * time[30800,31390])
let settle_ao21_1_51 = (late_ao21_1_51 gt 0) * (late_ao21_1_51 + 5e-12 - 1.54e-07)
let swing_ao21_1 = (swing_ao21_1_51 lt swing_ao21_1) * swing_ao21_1_51 + (swing_ao21_1_51 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_51
let settle_ao21_1 = (settle_ao21_1_51 gt settle_ao21_1) * settle_ao21_1_51 + (settle_ao21_1_51 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_52 = sep_ao21_1[31990]
let ok_ao21_1_52 = 1 - bad_ao21_1[31990]
let late_ao21_1_52 = vecmax(bad_ao21_1[31400,31990] * time[31400,31990])
let settle_ao21_1_52 = (late_ao21_1_52 gt 0) * (late_ao21_1_52 + 5e-12 - 1.57e-07)
let swing_ao21_1 = (swing_ao21_1_52 lt swing_ao21_1) * swing_ao21_1_52 + (swing_ao21_1_52 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_52
let settle_ao21_1 = (settle_ao21_1_52 gt settle_ao21_1) * settle_ao21_1_52 + (settle_ao21_1_52 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_53 = sep_ao21_1[32590]
let ok_ao21_1_53 = 1 - bad_ao21_1[32590]
let late_ao21_1_53 = vecmax(bad_ao21_1[32000,32590] * time[32000,32590])
let settle_ao21_1_53 = (late_ao21_1_53 gt 0) * (late_ao21_1_53 + 5e-12 - 1.6e-07)
let swing_ao21_1 = (swing_ao21_1_53 lt swing_ao21_1) * swing_ao21_1_53 + (swing_ao21_1_53 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_53
let settle_ao21_1 = (settle_ao21_1_53 gt settle_ao21_1) * settle_ao21_1_53 + (settle_ao21_1_53 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_54 = sep_ao21_1[33190]
let ok_ao21_1_54 = 1 - bad_ao21_1[33190]
let late_ao21_1_54 = vecmax(bad_ao21_1[32600,33190] * time[32600,33190])
let settle_ao21_1_54 = (late_ao21_1_54 gt 0) * (late_ao21_1_54 + 5e-12 - 1.63e-07)
let swing_ao21_1 = (swing_ao21_1_54 lt swing_ao21_1) * swing_ao21_1_54 + (swing_ao21_1_54 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_54
let settle_ao21_1 = (settle_ao21_1_54 gt settle_ao21_1) * settle_ao21_1_54 + (settle_ao21_1_54 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_55 = sep_ao21_1[33790]
let ok_ao21_1_55 = 1 - bad_ao21_1[33790]
let late_ao21_1_55 = vecmax(bad_ao21_1[33200,33790] * time[33200,33790])
let settle_ao21_1_55 = (late_ao21_1_55 gt 0) * (late_ao21_1_55 + 5e-12 - 1.66e-07)
let swing_ao21_1 = (swing_ao21_1_55 lt swing_ao21_1) * swing_ao21_1_55 + (swing_ao21_1_55 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_55
let settle_ao21_1 = (settle_ao21_1_55 gt settle_ao21_1) * settle_ao21_1_55 + (settle_ao21_1_55 le settle_ao21_1) * settle_ao21_1
let swing_ao21_1_56 = sep_ao21_1[34390]
let ok_ao21_1_56 = 1 - bad_ao21_1[34390]
let late_ao21_1_56 = vecmax(bad_ao21_1[33800,34390] * time[33800,34390])
let settle_ao21_1_56 = (late_ao21_1_56 gt 0) * (late_ao21_1_56 + 5e-12 - 1.69e-07)
let swing_ao21_1 = (swing_ao21_1_56 lt swing_ao21_1) * swing_ao21_1_56 + (swing_ao21_1_56 ge swing_ao21_1) * swing_ao21_1
let correct_ao21_1 = correct_ao21_1 * ok_ao21_1_56
let settle_ao21_1 = (settle_ao21_1_56 gt settle_ao21_1) * settle_ao21_1_56 + (settle_ao21_1_56 le settle_ao21_1) * settle_ao21_1
let dcvs_xor2_1_swing_pct = swing_xor2_1
print dcvs_xor2_1_swing_pct
let dcvs_ao21_1_swing_pct = swing_ao21_1
print dcvs_ao21_1_swing_pct
.endc
.end
