.param phemul_pump_dn16=20.16u
.param phemul_pump_up 20u
