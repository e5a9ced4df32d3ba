.subckt dlbias vctrl idl stop vbn vbp vdd vss
.param rdiode=35k ion=10u
.func high(x) {0.5*(1+tanh((x-0.5)/0.03))}

Cvctrl vctrl vss 2f

* DIODE LOAD
Vsense idl diode 0
Rdiode diode vss {rdiode}

* This model passes vctrl straight to vbn and the bias state to vbp, for the
* behavioural dstage to read. Swap dlbias and dstage together.
Bvbn vbn vss V = v(vctrl,vss)*(1-high(v(stop,vss)/v(vdd,vss)))
Bvbp vbp vss V = v(vdd,vss)*(1-(1-high(v(stop,vss)/v(vdd,vss)))*(1-high(i(Vsense)/(2*{ion}))))
.ends
