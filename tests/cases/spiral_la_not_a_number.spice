* spiral_la with a width that is no number.
.subckt spiral_la LA LB VSS
XL1 LA LB VSS inductor2 w=ten s=2.5u d=40u nr_r=1
.ends
