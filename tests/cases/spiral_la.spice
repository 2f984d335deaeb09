* spiral_la as its schematic gives it, for tests/test_check_spirals.py: one spiral,
* its parameters split over a continuation line, with an inline comment.
.subckt spiral_la LA LB VSS
XL1 LA LB VSS inductor2 w=10u s=2.5u ; the kit's deck reads these as w and s
+ d=40u nr_r=1
.ends
