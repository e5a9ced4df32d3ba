.subckt lpf vctrl vpre preset vss
.param c=0.5p ron=1k vth=0.9 ileak=0
.func high(x) {0.5*(1+tanh((x-vth)/0.05))}

Cloop vctrl vss {c}
Cpreset preset vss 2f

* PRESET SWITCH
Bswitch vpre vctrl I = high(v(preset,vss))*v(vpre,vctrl)/{ron}
Bleak vctrl vss I = {ileak}
.ends
