* Bands 0 and 7 of a ring, and two values given twice. Band 0 follows
* 700 + 200 x - 10 x^2 + 5 x^3 MHz with x = 0 to 3 over the window.
.param phemul_f0_0=700e6 phemul_f0_1=895e6 phemul_f0_2=1100e6 phemul_f0_3=1345e6
.param phemul_f7_0=280e6 phemul_f7_1=360e6 phemul_f7_2=435e6 phemul_f7_3=500e6
.param phemul_vctrl_low=0.6 phemul_vctrl_high=1.2
.param phemul_pump_up=20u phemul_loop_capacitor=0.50p
.param phemul_pump_up=19u
.PARAM phemul_loop_capacitor=0.45p
