.subckt dstage in out vbn vbp band2 band1 band0 vdd vss
.param i0=136u kv=0.6 vmid=0.9 cnode=20f cunit=3.5f cin=2f vknee=0.1 rleak=100meg
.func high(x) {0.5*(1+tanh((x-0.5)/0.03))}
.func softplus(x) {0.05*ln(1+exp(x/0.05))}

Cin in vss {cin}
Cband2 band2 vss 1f
Cband1 band1 vss 1f
Cband0 band0 vss 1f

* STAGE CURRENT
* The bank is folded into the drive current, so cnode alone sits on the node.
Bdrive drive vss V = softplus(1+{kv}*(v(vbn,vss)-{vmid}))
+ *(1-high(v(vbp,vss)/v(vdd,vss)))
+ /(1+(4*high(v(band2,vss)/v(vdd,vss))+2*high(v(band1,vss)/v(vdd,vss))
+ +high(v(band0,vss)/v(vdd,vss)))*{cunit}/{cnode})
Rdrive drive vss 1meg

* STARVED INVERTER
Bup vdd out I = {i0}*v(drive,vss)*(1-high(v(in,vss)/v(vdd,vss)))*tanh(v(vdd,out)/{vknee})
Bdown out vss I = {i0}*v(drive,vss)*high(v(in,vss)/v(vdd,vss))*tanh(v(out,vss)/{vknee})
Cnode out vss {cnode}
Rleak out vss {rleak}
.ends
