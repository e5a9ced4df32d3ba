.subckt injmux ref fb sel selb out vdd vss
XMA na ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMB nb fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMO out na nb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
