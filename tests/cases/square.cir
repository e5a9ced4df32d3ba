Square wave for the measurement tests (500 MHz, 30 percent duty, 100 ps edges)
* Run from tests/cases: ngspice -b square.cir
V1 clk 0 PULSE(0 1.8 0 100p 100p 500p 2n)
V2 clkb 0 PULSE(1.8 0 0 100p 100p 500p 2n)
R1 clk 0 10k
R2 clkb 0 10k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 10n
wrdata square.txt v(clk) v(clkb)
.endc
.end
