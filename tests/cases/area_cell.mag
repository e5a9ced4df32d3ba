magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< checkpaint >>
rect -500 -500 3000 3000
<< metal1 >>
rect 0 0 1000 200
rect 100 -40 300 400
<< labels >>
rlabel metal1 0 0 10 10 0 a
use child  child_0
timestamp 1700000000
transform 0 -1 1500 1 0 0
box 0 0 200 100
<< end >>
