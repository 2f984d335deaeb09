* Stand-in for input_stage in the noise bench's tests: plain wires from each input to its
* output, so the bench sees the bare 50 ohm source and must read 0 dB.
.subckt input_stage EP EN OP ON VB VG VDD VSS
VWP EP OP 0
VWN EN ON 0
.ends
