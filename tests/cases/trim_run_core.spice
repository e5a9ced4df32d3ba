.subckt mdll_core ref_in vctrl trim0 pump_en vdd vss
xpfd ref_in fb gate up upb dn dnb early win vdd vss pfd
xpump up upb dn dnb pump_en trim0 ipump vctrl vdd vss cpump
xlpf vctrl vpre preset vss lpf
CWvctrl vctrl vss 3f
.ends
