.subckt bias en ipump idl vpre vdd vss
.param iout=20u vpreset=1.2 tau=10n rpre=2k
.func high(x) {0.5*(1+tanh((x-0.5)/0.03))}

Cen en vss 2f

* START-UP
Bon on vss V = high(v(en,vss)/v(vdd,vss))
Ron on settled {tau/1p}
Csettled settled vss 1p

* OUTPUTS
Bpump vdd ipump I = {iout}*v(settled,vss)*tanh(v(vdd,ipump)/0.2)
Bline vdd idl I = {iout}*v(settled,vss)*tanh(v(vdd,idl)/0.2)
Bpre pre vss V = {vpreset}*v(settled,vss)
Rpre pre vpre {rpre}
.ends
