.subckt cpump up upb dn dnb en trim4 trim3 trim2 trim1 trim0 ipump vctrl vdd vss
.param rdiode=35k vknee=0.15 ileak=0 cin=2f
.func high(x) {0.5*(1+tanh((x-0.5)/0.03))}

Cup up vss {cin}
Cupb upb vss {cin}
Cdn dn vss {cin}
Cdnb dnb vss {cin}
Cen en vss 2f

* REFERENCE
Vsense ipump diode 0
Rdiode diode vss {rdiode}

* TRIMMED DN RATIO
Bcode code vss V = 16*high(v(trim4,vss)/v(vdd,vss))+8*high(v(trim3,vss)/v(vdd,vss))
+ +4*high(v(trim2,vss)/v(vdd,vss))+2*high(v(trim1,vss)/v(vdd,vss))+high(v(trim0,vss)/v(vdd,vss))
Rcode code vss 1meg

* SWITCHED CURRENTS
* Each switch pair conducts by the mean of its true and complement inputs.
Bon on vss V = high(v(en,vss)/v(vdd,vss))
Ron on vss 1meg
Bup vdd vctrl I = v(on,vss)*i(Vsense)*0.5*(high(v(up,vss)/v(vdd,vss))+1-high(v(upb,vss)/v(vdd,vss)))
+ *tanh(v(vdd,vctrl)/{vknee})
Bdown vctrl vss I = v(on,vss)*i(Vsense)*(0.75+0.5*v(code,vss)/31)
+ *0.5*(high(v(dn,vss)/v(vdd,vss))+1-high(v(dnb,vss)/v(vdd,vss)))*tanh(v(vctrl,vss)/{vknee})
Bleak vctrl vss I = {ileak}
.ends
