* Two spirals, listed in the other order than tests/test_check_spirals.py draws them
* (XL1 at x = 0 on A1 B1, XL2 at x = 150 um on A2 B2).
.subckt spiral_pair A1 B1 A2 B2 VSS
XL2 A2 B2 VSS inductor2 w=8u s=2.5u d=50u nr_r=2
XL1 A1 B1 VSS inductor2 w=10u s=2.5u d=40u nr_r=1
.ends
