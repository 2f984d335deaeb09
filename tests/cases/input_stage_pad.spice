* Stand-in for input_stage in the noise bench's tests: a matched 6.02 dB resistive T pad per
* side (series 50/3 ohm, shunt 200/3 ohm). Its noise figure referred to a 290 K source is
* 6.13 dB at 27 C and 7.09 dB at 125 C, whatever noiseless load follows it.
.subckt input_stage EP EN OP ON VB VG VDD VSS
R1P EP MP 16.6666667
R2P MP VSS 66.6666667
R3P MP OP 16.6666667
R1N EN MN 16.6666667
R2N MN VSS 66.6666667
R3N MN ON 16.6666667
.ends
