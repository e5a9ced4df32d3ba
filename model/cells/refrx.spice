.subckt refrx in out vdd vss
.param rout=500 cout=40f cin=4f
.func high(x) {0.5*(1+tanh((x-0.5)/0.03))}

Cin in vss {cin}

* TWO INVERTERS
Bfirst first vss V = v(vdd,vss)*(1-high(v(in,vss)/v(vdd,vss)))
Rfirst first mid 1k
Cmid mid vss 20f
Bsecond second vss V = v(vdd,vss)*(1-high(v(mid,vss)/v(vdd,vss)))
Rout second out {rout}
Cout out vss {cout}
.ends
