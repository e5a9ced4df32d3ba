.subckt mdll_core ref_in vctrl trim0 pump_en vdd vss
xpfd ref_in fb gate up upb dn dnb early win vdd vss pfd
xlpf vctrl vpre preset vss lpf
CWvctrl vctrl vss 3f
.ends
