* Stand-in for input_stage in the noise bench's tests: wires from each input to its output and
* a 50 ohm resistor in a series 1 nH, 37.4677 fF branch to VSS at each input, resonant at 26 GHz.
* The resistor adds most noise where the branch resonates, so NF is worst at 26 GHz.
.subckt input_stage EP EN OP ON VB VG VDD VSS
VWP EP OP 0
VWN EN ON 0
RBP EP BP1 50
LBP BP1 BP2 1n
CBP BP2 VSS 37.4677f
RBN EN BN1 50
LBN BN1 BN2 1n
CBN BN2 VSS 37.4677f
.ends
