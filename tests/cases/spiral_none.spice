* A netlist that holds no inductor2 at all.
.subckt spiral_la LA LB VSS
R1 LA LB 1
.ends
