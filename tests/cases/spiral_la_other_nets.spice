* An inductor2 whose nets are not the drawn spiral's LA and LB.
.subckt spiral_la LA LB VSS
XL1 LX LY VSS inductor2 w=10u s=2.5u d=40u nr_r=1
.ends
