* A ring whose counts in 64 reference cycles at vpre are simple at N = 8:
* 12.5 MHz a count, so bands 0 to 7 give 90, 80, 70, 67.5, 60, 55, 50 and 45.
.param phemul_vctrl_low=0.6 phemul_vctrl_high=1.2 phemul_vpre=1.2
.param phemul_f0_0=700e6 phemul_f0_1=850e6 phemul_f0_2=1000e6 phemul_f0_3=1125e6
.param phemul_f1_0=600e6 phemul_f1_1=750e6 phemul_f1_2=900e6 phemul_f1_3=1000e6
.param phemul_f2_0=500e6 phemul_f2_1=650e6 phemul_f2_2=780e6 phemul_f2_3=875e6
.param phemul_f3_0=480e6 phemul_f3_1=620e6 phemul_f3_2=750e6 phemul_f3_3=843.75e6
.param phemul_f4_0=420e6 phemul_f4_1=540e6 phemul_f4_2=660e6 phemul_f4_3=750e6
.param phemul_f5_0=380e6 phemul_f5_1=500e6 phemul_f5_2=610e6 phemul_f5_3=687.5e6
.param phemul_f6_0=350e6 phemul_f6_1=450e6 phemul_f6_2=550e6 phemul_f6_3=625e6
.param phemul_f7_0=310e6 phemul_f7_1=400e6 phemul_f7_2=490e6 phemul_f7_3=562.5e6
