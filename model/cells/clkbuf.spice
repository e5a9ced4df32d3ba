.subckt clkbuf in en clearb out vdd vss
.param rout=300 cin=3f
.func high(x) {0.5*(1+tanh((x-0.5)/0.03))}

Cin in vss {cin}
Cen en vss 2f
Cclear clearb vss 2f

* GATED DRIVER
Bdrive drive vss V = v(vdd,vss)*high(v(in,vss)/v(vdd,vss))*high(v(en,vss)/v(vdd,vss))*high(v(clearb,vss)/v(vdd,vss))
Rmid drive mid 1k
Cmid mid vss 30f
Bout second vss V = v(vdd,vss)*high(v(mid,vss)/v(vdd,vss))
Rout second out {rout}
.ends
