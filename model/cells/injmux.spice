.subckt injmux ref fb sel selb out vdd vss
.param rout=1k cout=25f cin=2f
.func high(x) {0.5*(1+tanh((x-0.5)/0.03))}
.func either(a,b) {a+b-a*b}

Cref ref vss {cin}
Cfb fb vss {cin}
Csel sel vss {cin}
Cselb selb vss {cin}

* NAND-NAND SELECT
* Both arms are kept, so sel and selb low together glitch the output as the
* transistor mux does.
Bselect drive vss V = v(vdd,vss)*either(
+ high(v(sel,vss)/v(vdd,vss))*high(v(ref,vss)/v(vdd,vss)),
+ high(v(selb,vss)/v(vdd,vss))*high(v(fb,vss)/v(vdd,vss)))
Rout drive out {rout}
Cout out vss {cout}
.ends
