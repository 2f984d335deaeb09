* spiral_la without its turn count.
.subckt spiral_la LA LB VSS
XL1 LA LB VSS inductor2 w=10u s=2.5u d=40u
.ends
