rtl/phemul_reset_sync.sv
rtl/phemul_sync.sv
rtl/phemul_tc_count.sv
rtl/phemul_regs.sv
rtl/phemul_sample_select.sv
rtl/phemul_trim.sv
rtl/phemul_sequencer.sv
rtl/phemul_ctrl.sv
