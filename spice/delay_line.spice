.subckt delay_line ref sel selb vctrl idl stop band2 band1 band0 mux d1 d2 fb vdd vss

* RING
xmux ref fb sel selb mux vdd vss injmux
xstage1 mux d1 vbn vbp band2 band1 band0 vdd vss dstage
xstage2 d1 d2 vbn vbp band2 band1 band0 vdd vss dstage
xstage3 d2 fb vbn vbp band2 band1 band0 vdd vss dstage

* BIAS
xbias vctrl idl stop vbn vbp vdd vss dlbias

* WIRE ESTIMATES
* mux and d1 include the stubs to the retiming flops of the counter.
CWmux mux vss 3f
CWd1 d1 vss 3f
CWd2 d2 vss 2f
CWfb fb vss 4f
CWvbn vbn vss 10f
CWvbp vbp vss 10f
.ends
