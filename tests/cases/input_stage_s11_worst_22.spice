* Stand-in for input_stage in the sp bench's tests: each input is 50 ohm in series with 1 nH
* and 37.4677 fF to VSS, matched at its resonance (26 GHz), so S11 is worst at 22 GHz. Each output
* copies its input, and a noiseless 1 nS to VSS gives each input its DC level.
.subckt input_stage EP EN OP ON VB VG VDD VSS
RBP EP BP1 50
LBP BP1 BP2 1n
CBP BP2 VSS 37.4677f
RBN EN BN1 50
LBN BN1 BN2 1n
CBN BN2 VSS 37.4677f
GDP EP VSS EP VSS 1e-9
GDN EN VSS EN VSS 1e-9
EOP OP VSS EP VSS 1
EON ON VSS EN VSS 1
.ends
