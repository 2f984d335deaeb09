* spiral_la_core: spiral_la without its spiral (layout/spiral.py, core=True): the leads from
* LA and LB to the marker's edge, where the spiral's ends would be, and the shield tied to VSS
* by its ptap. No device: Magic's LVS checks that the three nets are apart and complete.
.subckt spiral_la_core LA LB VSS
.ends
